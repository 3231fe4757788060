# Plot test inputs

blocks.json is the tt parameter file that the model bench wrote through `kobnfc.blocks.measure_blocks` on the tree of commit 458b31f (signoff sim, cell core, the core extracted), copied unchanged. The plot tests run the model on it.

The range, startup and doubler folders are synthetic and are written by generate.py (`python3 generate.py` in this folder).
