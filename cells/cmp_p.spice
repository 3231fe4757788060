.subckt cmp_p vd vout vss su sub ib on1 on0 off1 off0 g

* bias, cut off while su is high
* the rail switch carries every mirror current of the comparator
xrail rail su vout vout sg13_hv_pmos w=10u l=0.5u ng=2
* diode on ib, 2 uA at 2 uA/um
xdiode ib ib rail vout sg13_hv_pmos w=1u l=0.5u ng=1
* 2 uA into a 0.5 um diode, so the nmos mirrors run at 4 uA/um. every mirror
* of bias_n is built from 0.5 um fingers like the diode, so each current is a
* finger count times 2 uA and the fingers can be interleaved
xbias_source bias_n ib rail vout sg13_hv_pmos w=1u l=0.5u ng=1
xbias bias_n bias_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* reference branch
* 16 uA (17.8 uA at 1.3 V and tt) out of half the input width, so the pair
* balances with vd at the foot voltage
xreference_sink common bias_n vss vss sg13_hv_nmos w=4u l=0.6u ng=8
xreference common common foot vout sg13_hv_pmos w=4u l=0.5u ng=2

* offset-1, foot resistor over the reference while idle
* default code on1,on0 = 01
* 37.5, 12.5 and 25 squares of 1 um rppd, 17.8 uA through 50 squares puts the trip near vout - 230 mV
xfoot0 foot foot_a vss rppd w=1u l=37.5u
xfoot1 foot_a foot_b vss rppd w=1u l=12.5u
xfoot2 foot_b vout vss rppd w=1u l=25u
* once armed the foot is shorted, so the turn-off threshold sits above vout
xfoot_short foot arm_on vout vout sg13_hv_pmos w=20u l=0.5u ng=2
* code switches short the segments that are not selected
xon0_short foot_a on0 foot_b vout sg13_hv_pmos w=6u l=0.5u ng=1
xon1_short foot_b on1 vout vout sg13_hv_pmos w=6u l=0.5u ng=1

* input and load
* 32 uA load on twice the reference width, with no cascode or clamp on sense
xload sense bias_n vss vss sg13_hv_nmos w=8u l=0.6u ng=16
* 2 um fingers like the reference. bulk on vout, so its source junction sees
* at most the forward drop of p1
xinput sense common vd vout sg13_hv_pmos w=8u l=0.5u ng=4
* sense and common go to vout in start-up, where vd can rise above vout
xidle sense sub vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xcommon_off common sub vout vout sg13_hv_pmos w=1u l=0.5u ng=1

* offset-2, extra load current once armed
* default code off1,off0 = 01
* 28 uA, plus 4 uA with off0 high and 8 uA with off1 high, so 32 uA armed at
* the default code (35.5 uA at 1.3 V and tt)
xcut cut bias_n vss vss sg13_hv_nmos w=7u l=0.6u ng=14
xcut0 cut0 bias_n vss vss sg13_hv_nmos w=1u l=0.6u ng=2
xcut0_switch cut off0 cut0 vss sg13_hv_nmos w=2u l=0.6u ng=1
xcut1 cut1 bias_n vss vss sg13_hv_nmos w=2u l=0.6u ng=4
xcut1_switch cut off1 cut1 vss sg13_hv_nmos w=2u l=0.6u ng=1
xcut_arm sense short cut vss sg13_hv_nmos w=2u l=0.6u ng=1

* offset-3, common gate pulled to vout during hold-off
xhold common hold_bar vout vout sg13_hv_pmos w=1u l=0.5u ng=1

* decision chain
* sense falling sets the turn-off edge, so the first stage's pmos is the wider
xfirst_p first sense vout vout sg13_hv_pmos w=3u l=0.5u ng=1
xfirst_n first sense vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xsecond_p second first vout vout sg13_hv_pmos w=3u l=0.5u ng=1
xsecond_n second first vss vss sg13_hv_nmos w=2u l=0.6u ng=1
* trip drives both predrivers and the delays
xtrip_p trip second vout vout sg13_hv_pmos w=10u l=0.5u ng=2
xtrip_n trip second vss vss sg13_hv_nmos w=5u l=0.6u ng=1

* blanking delay
* 37 kohm into about 40 fF and 20 fF of wire sets the time from the decision to arming
xblank_p blank_head trip vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xblank_r blank_head blank vss rppd w=0.5u l=72u
xblank_n blank trip vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xblank_c vss blank vss vss sg13_hv_nmos w=2u l=4u ng=1

* hold-off delay
* release recharges from a 2 uA mirror into about 50 fF, which sets the hold-off
* time. at about 9 ns, a short pulse at light load and ff_hot ended near the peak
* of vin and the switch fired again while vd was still within the turn-on offset
* of the rail, so the gate capacitor went from 2 to 8 um2. it has been 7.2 um2
* since the offsets were retuned for the smaller n1 and p1.
xstarve starve ib rail vout sg13_hv_pmos w=1u l=0.5u ng=1
xrelease_p release blank starve vout sg13_hv_pmos w=1u l=0.5u ng=1
xrelease_n release blank vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xrelease_c vss release vss vss sg13_hv_nmos w=2u l=3.6u ng=1
* release is held low in start-up, so the comparator waits one hold-off time before it may fire
xrelease_off release su vss vss sg13_hv_nmos w=1u l=0.6u ng=1
* arm_off rising arms the comparator, so its pull-up is 1 um long and its
* pull-down stays long to limit the crowbar on the slow release ramp
xarm_off_p arm_off release vout vout sg13_hv_pmos w=1u l=1u ng=1
xarm_off_n arm_off release vss vss sg13_hv_nmos w=0.5u l=3u ng=1
xarm_on_p arm_on arm_off vout vout sg13_hv_pmos w=2u l=0.5u ng=1
xarm_on_n arm_on arm_off vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xshort_p short arm_on vout vout sg13_hv_pmos w=2u l=0.5u ng=1
xshort_n short arm_on vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* hold_bar = nand(trip, short)
xhold_p1 hold_bar trip vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xhold_p2 hold_bar short vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xhold_n1 hold_bar trip hold_stack vss sg13_hv_nmos w=1u l=0.6u ng=1
xhold_n2 hold_stack short vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* predriver, pull_up = nand(trip, sub)
* the series nmos sets the turn-off edge of p1
xpull_up_p1 pull_up trip vout vout sg13_hv_pmos w=4u l=0.5u ng=1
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
* gp is about 1.65 pF plus wire, and the pmos sets the turn-off edge
xout_p g pull_up vout vout sg13_hv_pmos w=48u l=0.5u ng=6
xout_n g pull_down vss vss sg13_hv_nmos w=24u l=0.6u ng=6

.ends cmp_p
