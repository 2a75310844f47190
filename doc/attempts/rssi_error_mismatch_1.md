# Signal-strength error over mismatch, attempt 1

The block as built, its replica pair in one 2.4 um finger each. Three sigma of the reading's error at 50 uA
was 27.9% against 10% (`signoff sim signoff/rx.toml rssi --corner tt --samples 30 --schematic`, on the tree
committed as d2f6221). Turning off the mismatch of all but one block at a time put 8.1% of the 8.4%
sigma in the TIA core, 7.8% in its input pair alone.
