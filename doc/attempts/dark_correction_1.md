# Dark correction, attempt 1

Gm1 as a symmetrical OTA, both pair drains on NMOS diodes and vint driven by a PMOS and an NMOS copy, every
mirror 1u/8u (scratch copy of blocks/offset_loop.sp, DC sweeps of the light on the schematic). The dark
correction fell from 2.8, 1.0 and 16.3 uA to 0.77, 0.56 and 1.49 uA at tt, slow and fast, against 1 uA. At
125 C the vint sink carried 5% more than its diode at 0.8 V of Vds, which left 2 mV of offset in Gm1.
