# Signal-strength error over mismatch, attempt 3

The core's input pair at 74u/0.2u, the same W/L at a longer length, in a scratch copy of blocks/tia_core.sp.
Three sigma of the reading's error at 50 uA fell to 19.3% (`rssi`, 30 samples, schematic), but the pair's
headroom row failed at -9.3 mV against 40 mV at ff, 1.14 V, 125 C (`core`, schematic), which is why the pair
has the minimum length. The change was not kept.
