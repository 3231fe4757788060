# Model sweep cases

The inputs of tests/test_model_sweep.py, written by hand for corner tt alone.

- blocks/tt/blocks.json holds the block parameters of `make blocks CORNER=tt` on commit 5d3c770 (extracted core), rounded. The tests replace the model's figures with fixed ones, so only the parameter file's form matters to them, except in the ripple test.
- range/ is a make range folder with the nine points of tt. Its figures are those of tt in the range run of commit dcbf417, except at three points. 1.2 V and 0.1 mA and 1.4 V and 2 mA carry the remarks of ss_cold at the same points (a drifting window, and su high), and 1.6 V and 0.1 mA prints no reverse charge figure. values.csv holds the rows at 1.4 V and 1 mA.
- startup/tt_vdd_1.2/post.log is the start-up bench's output at tt from the CI run of commit eacb119.
- garbled_blocks.json is blocks/tt/blocks.json cut off mid-way, garbled_values.csv has a row short of two fields and garbled_startup.log has a t90 value that is not a number. The tests put each in place of its good file.
