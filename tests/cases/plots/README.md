# Plot test inputs

blocks.json is the tt parameter file that `python3 -m kobnfc.blocks` wrote at commit 74f33fb (command bench with cell core, the core extracted), copied unchanged. The plot tests run the model on it.

The range, startup and doubler folders are synthetic and are written by generate.py (`python3 generate.py` in this folder).
