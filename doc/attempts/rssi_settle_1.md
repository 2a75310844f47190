# Settling of the reading, attempt 1

The block as built. The reading over 440 to 520 ns of the link run stood 11.8% above the DC reading at the
same mean at tt (`signoff sim signoff/rx.toml link --corner tt`, extracted blocks), and 10.9% at tt, 17.4% at
the fast corner and 6.3% at the slow one with the blocks as schematics. A scratch run of the link deck to 2.4 us
brought it to 2.9% at tt and 5.1% at the fast corner over 2146 to 2400 ns.

With the first Gm1 restored (see the dark correction's attempt 3), the reading stood 12.2% above the DC
reading at the fast corner (`signoff sim signoff/rx.toml link --corner fast`, extracted blocks), and 7.9% at
tt with the blocks as schematics.
