# Test cases

wrdata_sample.txt is generated: it is written by ngspice from wrdata_sample.sp (`ngspice -b wrdata_sample.sp` in this folder). It gives the reader test genuine wrdata output, with `wr_singlescale` and `wr_vecnames` set, a current through a 0 V source and a net inside an instance.

The doubler and start-up waveforms that the post-processing tests read are synthetic and are generated in tests/test_measure.py at run time, and the power-good waveforms in tests/test_power_good.py.

consumption/ holds a small netlist in the form of the cells, with a pass device, a comparator rail, an output stage and a bias branch behind a resistor, and a deck that instantiates it as the doubler deck does. The consumption tests read them with synthetic channel currents.

blocks/truncated_row.txt is a wrdata file in the form that the comparator deck of the block simulations writes, with one row short of a field, which the reader must reject. The block measurement tests build their ramps and gate edges at run time in tests/test_blocks.py.
