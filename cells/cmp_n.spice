.subckt cmp_n vd vout vss su sub ib on1 on0 off1 off0 g

* bias, cut off while su is high
* the rail switch carries every mirror current of the comparator
xrail rail su vout vout sg13_hv_pmos w=10u l=0.5u ng=2
* every mirror of ib is built from 1 um fingers like the diode, so each current
* is a finger count times 2 uA and the fingers can be interleaved
* diode on ib, 2 uA at 2 uA/um
xdiode ib ib rail vout sg13_hv_pmos w=1u l=0.5u ng=1

* reference branch
* 16 uA (16.3 uA at 1.3 V and tt) into half the input width, so the pair
* balances with vd at the foot voltage
xreference_source common ib rail vout sg13_hv_pmos w=8u l=0.5u ng=8
xreference common common foot vss sg13_hv_nmos w=2u l=0.6u ng=1

* offset-1, foot resistor under the reference while idle
* default code on1,on0 = 01
* 37.5, 12.5 and 25 squares of 1 um rppd, 16 uA through 50 squares puts the trip near +210 mV
xfoot0 foot foot_a vss rppd w=1u l=37.5u
xfoot1 foot_a foot_b vss rppd w=1u l=12.5u
xfoot2 foot_b vss vss rppd w=1u l=25u
* once armed the foot is shorted, so the turn-off threshold sits below vss
xfoot_short foot short vss vss sg13_hv_nmos w=20u l=0.6u ng=2
* code switches short the segments that are not selected
xon0_short foot_a on0_bar foot_b vss sg13_hv_nmos w=6u l=0.6u ng=1
xon1_short foot_b on1_bar vss vss sg13_hv_nmos w=6u l=0.6u ng=1
xon0_p on0_bar on0 vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xon0_n on0_bar on0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xon1_p on1_bar on1 vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xon1_n on1_bar on1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* input and load
* 32 uA load on twice the reference width, with no cascode or clamp on sense
xload sense ib rail vout sg13_hv_pmos w=16u l=0.5u ng=16
xinput sense common vd vss sg13_hv_nmos w=4u l=0.6u ng=2
* sense and common go to vss in start-up, where vd can dip below vss
xidle sense su vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xcommon_off common su vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* offset-2, extra load current once armed
* default code off1,off0 = 01
* 28 uA, plus 4 uA with off0 high and 8 uA with off1 high, so 32 uA armed at
* the default code (32.7 uA at 1.3 V and tt)
xcut cut ib rail vout sg13_hv_pmos w=14u l=0.5u ng=14
xcut0 cut0 ib rail vout sg13_hv_pmos w=2u l=0.5u ng=2
xcut0_switch cut off0_bar cut0 vout sg13_hv_pmos w=2u l=0.5u ng=1
xcut1 cut1 ib rail vout sg13_hv_pmos w=4u l=0.5u ng=4
xcut1_switch cut off1_bar cut1 vout sg13_hv_pmos w=2u l=0.5u ng=1
xcut_arm sense arm_on cut vout sg13_hv_pmos w=2u l=0.5u ng=1
xoff0_p off0_bar off0 vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xoff0_n off0_bar off0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xoff1_p off1_bar off1 vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xoff1_n off1_bar off1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* offset-3, common gate pulled to vss during hold-off
xhold common hold vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* decision chain
* the first stage is small to keep the load on sense low. its nmos is as wide
* as its pmos, since sense rising sets the turn-off edge
xfirst_p first sense vout vout sg13_hv_pmos w=2u l=0.5u ng=1
xfirst_n first sense vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xsecond_p second first vout vout sg13_hv_pmos w=3u l=0.5u ng=1
xsecond_n second first vss vss sg13_hv_nmos w=2u l=0.6u ng=1
* trip drives both predrivers and the delays
xtrip_p trip second vout vout sg13_hv_pmos w=10u l=0.5u ng=2
xtrip_n trip second vss vss sg13_hv_nmos w=5u l=0.6u ng=1

* blanking delay
* 25 kohm into about 80 fF sets the time from the decision to arming
xramp_p ramp trip vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xramp_n ramp_foot trip vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xramp_r ramp ramp_foot vss rppd w=0.5u l=48u
xramp_c vss ramp vss vss sg13_hv_nmos w=4u l=4u ng=1
* blank, arm_off and their wire set the arming time, so their pull-ups are
* 1 um long. the pull-downs stay long to limit the crowbar on the slow ramps
xblank_p blank ramp vout vout sg13_hv_pmos w=1u l=1u ng=1
xblank_n blank ramp vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* hold-off delay
* release recharges from a 2 uA mirror into about 50 fF, which sets the hold-off
* time. at about 9 ns, a short pulse at light load and ff_hot ended near the peak
* of vin and the switch fired again while vd was still within the turn-on offset
* of the rail, so the gate capacitor went from 2 to 8 um2. it has been 4.8 um2
* since the offsets were retuned for the smaller n1 and p1.
xstarve starve ib rail vout sg13_hv_pmos w=1u l=0.5u ng=1
xrelease_p release blank starve vout sg13_hv_pmos w=1u l=0.5u ng=1
xrelease_n release blank vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xrelease_c vss release vss vss sg13_hv_nmos w=2u l=2.4u ng=1
* release is held low in start-up, so the comparator waits one hold-off time before it may fire
xrelease_off release su vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xarm_off_p arm_off release vout vout sg13_hv_pmos w=1u l=1u ng=1
xarm_off_n arm_off release vss vss sg13_hv_nmos w=0.5u l=3u ng=1
xarm_on_p arm_on arm_off vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xarm_on_n arm_on arm_off vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xshort_p short arm_on vout vout sg13_hv_pmos w=3u l=0.5u ng=1
xshort_n short arm_on vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* hold = nor(release, trip)
xhold_p1 hold_stack release vout vout sg13_hv_pmos w=0.5u l=3u ng=1
xhold_p2 hold trip hold_stack vout sg13_hv_pmos w=2u l=0.5u ng=1
xhold_n1 hold release vss vss sg13_hv_nmos w=0.5u l=3u ng=1
xhold_n2 hold trip vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* predriver, pull_up = nand(trip, sub)
* about a tenth of the output stage gates
xpull_up_p1 pull_up trip vout vout sg13_hv_pmos w=6u l=0.5u ng=1
xpull_up_p2 pull_up sub vout vout sg13_hv_pmos w=2u l=0.5u ng=1
xpull_up_n1 pull_up trip nand_stack vss sg13_hv_nmos w=6u l=0.6u ng=1
xpull_up_n2 nand_stack sub vss vss sg13_hv_nmos w=6u l=0.6u ng=1

* predriver, pull_down = nor(trip, su)
* the wide nmos turns the output nmos off before the output pmos turns on
xpull_down_p1 nor_stack su vout vout sg13_hv_pmos w=8u l=0.5u ng=1
xpull_down_p2 pull_down trip nor_stack vout sg13_hv_pmos w=8u l=0.5u ng=1
xpull_down_n1 pull_down trip vss vss sg13_hv_nmos w=6u l=0.6u ng=1
xpull_down_n2 pull_down su vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* output stage
* gn is about 1.15 pF, and the nmos sets the turn-off edge
xout_p g pull_up vout vout sg13_hv_pmos w=36u l=0.5u ng=4
xout_n g pull_down vss vss sg13_hv_nmos w=18u l=0.6u ng=4

.ends cmp_n
