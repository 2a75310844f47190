# Signal-strength error over mismatch, attempt 2

The core's input pair twice as wide, 96u/0.13u in 16 fingers, in a scratch copy of blocks/tia_core.sp. Three
sigma of the reading's error at 50 uA fell to 25.1% (`rssi`, 30 samples, schematic), with twice the pair's
capacitance on pd. The change was not kept.
