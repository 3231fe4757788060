.subckt cmp_n vd vout vss su sub ib on1 on0 off1 off0 g

* bias, cut off while su is high
* the rail switch carries every mirror current of the comparator
xrail rail su vout vout sg13_hv_pmos w=10u l=0.5u ng=2
* diode on ib, 2 uA at 2 uA/um
xdiode ib ib rail vout sg13_hv_pmos w=1u l=0.5u ng=1

* common-gate pair
* reference branch at 8 uA, so the input device runs at 8 uA/um
xreference_source common ib rail vout sg13_hv_pmos w=4u l=0.5u ng=2
xreference common common vss vss sg13_hv_nmos w=1u l=0.6u ng=1
* load of 16 uA, cascoded so that only 3 um of drain sits on sense
xload cascode ib rail vout sg13_hv_pmos w=8u l=0.5u ng=2
xcascode sense clamp_high cascode vout sg13_hv_pmos w=3u l=0.5u ng=1
* twice the reference width at twice its current, threshold at vss
* the series switch is open in start-up, when vd dips below vss and the input would
* draw from vout through the idle pull-up
xinput input common vd vss sg13_hv_nmos w=2u l=0.6u ng=1
xinput_switch sense sub input vss sg13_hv_nmos w=2u l=0.6u ng=1
xidle sense sub vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xcommon_off common su vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* offset-1, extra input width while idle
* default code on1,on0 = 10
* 1 um and 2.5 um beside the 2 um input move the trip above vss
xearly0 early0 common vd vss sg13_hv_nmos w=1u l=0.6u ng=1
xearly0_switch early on0 early0 vss sg13_hv_nmos w=1u l=0.6u ng=1
xearly1 early1 common vd vss sg13_hv_nmos w=2.5u l=0.6u ng=1
xearly1_switch early on1 early1 vss sg13_hv_nmos w=1u l=0.6u ng=1
xearly_arm sense arm_on early vss sg13_hv_nmos w=1u l=0.6u ng=1

* offset-2, extra load current once armed
* default code off1,off0 = 10
* 16 uA always armed, 8 uA and 16 uA by code, fed into the cascode source to keep
* their drains off sense
xcut cut ib rail vout sg13_hv_pmos w=8u l=0.5u ng=2
xcut0 cut0 ib rail vout sg13_hv_pmos w=4u l=0.5u ng=1
xcut0_switch cut off0_bar cut0 vout sg13_hv_pmos w=2u l=0.5u ng=1
xcut1 cut1 ib rail vout sg13_hv_pmos w=8u l=0.5u ng=2
xcut1_switch cut off1_bar cut1 vout sg13_hv_pmos w=2u l=0.5u ng=1
xcut_arm cascode arm_on cut vout sg13_hv_pmos w=2u l=0.5u ng=1
xoff0_p off0_bar off0 vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xoff0_n off0_bar off0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xoff1_p off1_bar off1 vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xoff1_n off1_bar off1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* offset-3, common gate pulled to vss during hold-off
* the input then stays off unless vd falls a threshold below vss
xhold common hold vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* clamp bias
* two diodes at 1 uA give clamp_low, two more from vout give clamp_high
xclamp_source clamp_low ib rail vout sg13_hv_pmos w=0.5u l=0.5u ng=1
xclamp_upper clamp_low clamp_low clamp_mid vss sg13_hv_nmos w=1u l=0.6u ng=1
xclamp_lower clamp_mid clamp_mid vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xclamp_top clamp_top clamp_top vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xclamp_bottom clamp_high clamp_high clamp_top vout sg13_hv_pmos w=1u l=0.5u ng=1
xclamp_sink clamp_high clamp_mid vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
* clamp_high goes to vout in start-up, or the idle pull-up on sense would feed the idle
* clamp and, backwards through the cascode, the rail
xclamp_off clamp_high sub vout vout sg13_hv_pmos w=1u l=0.5u ng=1

* sense clamps
* sense stays a threshold or so inside the rails, so it has less to slew at each edge,
* and the idle clamp takes the 16 uA load between pulses, most of the quiescent current
xclamp_on vout clamp_low sense vss sg13_hv_nmos w=2u l=0.6u ng=1
xclamp_idle vss clamp_high sense vout sg13_hv_pmos w=2u l=0.5u ng=1

* decision, high when vd is below the threshold
* wide nmos puts the trip point low, for the turn-off edge
xtrip_p trip sense vout vout sg13_hv_pmos w=2u l=0.5u ng=1
xtrip_n trip sense vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* blanking delay
* 50 kohm into about 40 fF sets the time from the decision to arming offset-2
xramp_p ramp trip vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xramp_n ramp_foot trip vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xramp_r ramp ramp_foot vss rppd w=0.5u l=96u
xramp_c vss ramp vss vss sg13_hv_nmos w=2u l=4u ng=1
xblank_p blank ramp vout vout sg13_hv_pmos w=1u l=0.5u ng=1
xblank_n blank ramp vss vss sg13_hv_nmos w=1u l=0.6u ng=1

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

* hold = nor(release, trip)
xhold_p1 hold_stack release vout vout sg13_hv_pmos w=2u l=0.5u ng=1
xhold_p2 hold trip hold_stack vout sg13_hv_pmos w=2u l=0.5u ng=1
xhold_n1 hold release vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xhold_n2 hold trip vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* predriver, pull_up = nand(trip, sub)
* sized about a quarter of the output stage gates
xpull_up_p1 pull_up trip vout vout sg13_hv_pmos w=6u l=0.5u ng=1
xpull_up_p2 pull_up sub vout vout sg13_hv_pmos w=2u l=0.5u ng=1
xpull_up_n1 pull_up trip nand_stack vss sg13_hv_nmos w=4u l=0.6u ng=1
xpull_up_n2 nand_stack sub vss vss sg13_hv_nmos w=4u l=0.6u ng=1

* predriver, pull_down = nor(trip, su)
* the wide nmos turns the output nmos off before the output pmos turns on
xpull_down_p1 nor_stack su vout vout sg13_hv_pmos w=8u l=0.5u ng=1
xpull_down_p2 pull_down trip nor_stack vout sg13_hv_pmos w=8u l=0.5u ng=1
xpull_down_n1 pull_down trip vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xpull_down_n2 pull_down su vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* output stage
* gn is about 1.15 pF, and the nmos sets the turn-off edge
xout_p g pull_up vout vout sg13_hv_pmos w=60u l=0.5u ng=6
xout_n g pull_down vss vss sg13_hv_nmos w=30u l=0.6u ng=6

.ends cmp_n
