# Test cases

wrdata_sample.txt is generated: it is written by ngspice from wrdata_sample.sp (`ngspice -b wrdata_sample.sp` in this folder). It gives the reader test genuine wrdata output, with `wr_singlescale` and `wr_vecnames` set, a current through a 0 V source and a net inside an instance.

The doubler and start-up waveforms that the post-processing tests read are synthetic and are generated in tests/test_measure.py at run time, and the power-good waveforms in tests/test_power_good.py.

consumption/ holds a small netlist in the form of the cells, with a pass device, a comparator rail, an output stage and a bias branch behind a resistor, and a deck that instantiates it as the doubler deck does. The consumption tests read them with synthetic channel currents.

plots/ holds the inputs of the plot tests: a range folder with five points (one without figures), a start-up run and two whole carrier cycles of a doubler run, all synthetic, and a parameter file of the block simulations. The synthetic ones are written by plots/generate.py (`python3 generate.py` in that folder), and plots/README.md gives the source of the parameter file.

model_tt.json is a provisional parameter file for the model at tt, 1.4 V. Its numbers are estimates, not simulation results, and are replaced by the files of the block simulations. The on-resistances are those written beside N1 and P1 in the core cell. The gate charges are the consumption bench's whole switching current at tt, 1.4 V and 1 mA (174.9 uA less the 46.9 uA static current), split so that each gate keeps its own share and the rest (drivers, predrivers, decision, blanking, start-up and power good) is halved between the two, then divided by the carrier frequency. iq_ua is the static current of the comparators and bias. The turn-on levels are the Offset-1 foot voltages (16 uA through 37.5, 50, 62.5 and 75 squares of rppd at 260 ohm per square), and the turn-off levels follow the Offset-2 currents of 28, 32, 36 and 40 uA. The delays, hold-off, lockout, jitter and cin_pf are estimates, and c_pump_pf is the nominal pump capacitance. model_garbled.json is the same file cut off mid-way, which the model must refuse.

blocks/truncated_row.txt is a wrdata file in the form that the comparator deck of the block simulations writes, with one row short of a field, which the reader must reject. The block measurement tests build their ramps and gate edges at run time in tests/test_blocks.py.

blocks/top_cell.spice is a top cell in the form of cells/kobnfc_doubler.spice with two wire loads on vin, written in both node orders and one pump capacitor, blocks/top_cell_bare.spice the same cell without them, and blocks/top_cell_garbled.spice one whose value carries a unit that the reader must refuse. model_bench/ holds a header, a netlist and a post step output in the forms that the model bench reads.

model_sweep/ holds the inputs of the model sweep tests: a parameter file, a range folder, a start-up folder and garbled copies, described in model_sweep/README.md.

mismatch/ holds post step outputs that the mismatch table must refuse: a figure with a garbled number, a figure line without its equals sign, and an empty file. The mismatch tests write their run folders, with synthetic waveforms of known turn-off timing, at run time in tests/test_mismatch.py.

power_path/ holds the layouts of the power path tests, written by power_path/generate.py (`python3 generate.py` in that folder) as lists of boxes by layer, with their pins and paths. tests/test_power_path.py draws each as a GDS at run time. strap.json is a 1 um pad with 4 contacts and 4 Via1 and 21 um of 1 um Metal2 to a pin, wide.json the same with 40 contacts and vias on a larger pad, so that the Metal2 strip sets the worst current, pair.json two such straps of 21 and 41 um on separate nets, and well.json one square n-well of 10 um. garbled.gds is a text file in place of a GDS, which the computation must refuse. The doubler runs that the rms tests read are synthetic and are generated in the test.

logs/ holds genuine ngspice logs, each written by ngspice from the deck beside it (`ngspice -b NAME.sp > NAME.log 2>&1` in that folder): clean.log from a deck whose operating point gmin stepping finds, fallback.log from a deck with a node that only a capacitor and a current source touch, so that ngspice falls back to its transient operating point, and no_operating_point.log from the same deck with that fallback deselected. The post-processing tests copy them into their run folders as run.log.
