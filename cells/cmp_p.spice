.subckt cmp_p vd vout vss su sub ib on1 on0 off1 off0 g

* bias, cut off while su is high
* the rail switch carries every mirror current of the comparator
xrail rail su vout vout sg13_hv_pmos w=10u l=0.5u ng=2
* diode on ib, 2 uA at 2 uA/um
xdiode ib ib rail vout sg13_hv_pmos w=1u l=0.5u ng=1
xbias_source bias_n ib rail vout sg13_hv_pmos w=1u l=0.5u ng=1
xbias bias_n bias_n vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* common-gate pair
* reference branch at 4 uA
xreference_sink common bias_n vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xreference common common vout vout sg13_hv_pmos w=1u l=0.5u ng=1
* load of 16 uA, cascoded so that only 3 um of drain sits on sense
xload cascode bias_n vss vss sg13_hv_nmos w=8u l=0.6u ng=2
xcascode sense clamp_low cascode vss sg13_hv_nmos w=3u l=0.6u ng=1
* 3 um at four times the reference current, sized so that the threshold sits at vout
* bulk on vout, so its source junction sees at most the forward drop of p1
* the series switch is open in start-up, when vd rises above vout
xinput input common vd vout sg13_hv_pmos w=3u l=0.5u ng=2
xinput_switch sense su input vout sg13_hv_pmos w=3u l=0.5u ng=1
xidle sense su vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xcommon_off common sub vout vout sg13_hv_pmos w=1u l=0.5u ng=1

* offset-1, extra input width while idle
* default code on1,on0 = 10
* 1 um and 2.5 um beside the 3 um input move the trip below vout
* pmos switches, since sense must rise past the trip point through them at a 2 V rail
xearly0 early0 common vd vout sg13_hv_pmos w=1u l=0.5u ng=1
xearly0_switch early on0_bar early0 vout sg13_hv_pmos w=1u l=0.5u ng=1
xearly1 early1 common vd vout sg13_hv_pmos w=2.5u l=0.5u ng=1
xearly1_switch early on1_bar early1 vout sg13_hv_pmos w=1u l=0.5u ng=1
xearly_arm sense arm_off early vout sg13_hv_pmos w=1u l=0.5u ng=1
xon0_p on0_bar on0 vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xon0_n on0_bar on0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xon1_p on1_bar on1 vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xon1_n on1_bar on1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* offset-2, extra load current once armed
* default code off1,off0 = 10
* 16 uA always armed, 4 uA and 8 uA by code, fed into the cascode source to keep
* their drains off sense
xcut cut bias_n vss vss sg13_hv_nmos w=8u l=0.6u ng=2
xcut0 cut0 bias_n vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xcut0_switch cut off0 cut0 vss sg13_hv_nmos w=2u l=0.6u ng=1
xcut1 cut1 bias_n vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xcut1_switch cut off1 cut1 vss sg13_hv_nmos w=2u l=0.6u ng=1
xcut_arm cascode arm_off cut vss sg13_hv_nmos w=2u l=0.6u ng=1

* offset-3, common gate pulled to vout during hold-off
* the input then stays off unless vd rises a threshold above vout
xhold common hold_bar vout vout sg13_hv_pmos w=1u l=0.5u ng=1

* clamp bias
* two diodes at 1 uA give clamp_low, two more from vout give clamp_high
xclamp_source clamp_low ib rail vout sg13_hv_pmos w=0.5u l=0.5u ng=1
xclamp_upper clamp_low clamp_low clamp_mid vss sg13_hv_nmos w=1u l=0.6u ng=1
xclamp_lower clamp_mid clamp_mid vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xclamp_top clamp_top clamp_top vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xclamp_bottom clamp_high clamp_high clamp_top vout sg13_hv_pmos w=1u l=0.5u ng=1
xclamp_sink clamp_high bias_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* sense clamps
* sense stays a threshold or so inside the rails, so it has less to slew at each edge,
* and the idle clamp feeds the 16 uA load between pulses, most of the quiescent current
xclamp_idle vout clamp_low sense vss sg13_hv_nmos w=2u l=0.6u ng=1
xclamp_on vss clamp_high sense vout sg13_hv_pmos w=2u l=0.5u ng=1

* decision, low when vd is above the threshold
* wide pmos puts the trip point high, for the turn-off edge
xtrip_p trip sense vout vout sg13_hv_pmos w=4u l=0.5u ng=1
xtrip_n trip sense vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* blanking delay
* 50 kohm into about 40 fF sets the time from the decision to arming offset-2
xblank_p blank_head trip vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xblank_r blank_head blank vss rppd w=0.5u l=96u
xblank_n blank trip vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xblank_c vss blank vss vss sg13_hv_nmos w=2u l=4u ng=1

* hold-off delay
* release recharges from a 2 uA mirror, which sets the hold-off time
xstarve starve ib rail vout sg13_hv_pmos w=1u l=0.5u ng=1
xrelease_p release blank starve vout sg13_hv_pmos w=1u l=0.5u ng=1
xrelease_n release blank vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xrelease_c vss release vss vss sg13_hv_nmos w=1u l=2u ng=1
* release is held low in start-up, where its mirror is off, so that no gate sees it half way,
* and the comparator then waits one hold-off time after start-up before it may fire
xrelease_off release su vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xarm_off_p arm_off release vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xarm_off_n arm_off release vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xarm_on_p arm_on arm_off vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xarm_on_n arm_on arm_off vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* hold_bar = nand(trip, arm_off)
xhold_p1 hold_bar trip vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xhold_p2 hold_bar arm_off vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xhold_n1 hold_bar trip hold_stack vss sg13_hv_nmos w=1u l=0.6u ng=1
xhold_n2 hold_stack arm_off vss vss sg13_hv_nmos w=1u l=0.6u ng=1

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
xout_p g pull_up vout vout sg13_hv_pmos w=80u l=0.5u ng=8
xout_n g pull_down vss vss sg13_hv_nmos w=40u l=0.6u ng=8

.ends cmp_p
