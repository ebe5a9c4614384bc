# Design notes

Each entry is a failure met while building Havlic, with its cause and its fix.

## Prescaler views

**The Verilator library came out as a file named `.so`.** `ngspice vlnggen` takes the library's name from a `.v` source only, and the sources are `.sv`. The Makefile builds in a fresh folder and renames the library.

**fire drove the counter's reset in the cosimulation.** XSPICE maps a vector's bits from the most significant down, so the wrapper's bits were reversed. The wrapper puts fire and pump on the top bits.

**Yosys made one reset inverter for each flip-flop, and its check failed.** `dfflibmap` adds an inverter at each flip-flop, and the kit's cells had not been read as black boxes. `opt_merge -share_all` after `abc` shares one inverter, and `read_liberty -lib` fixes the check.

**The prescaler bench's control steps failed.** A `.param` can't be read inside `.control`. The threshold comes from the measured v(vddl).

**The clock source was refused.** A PWL repeat time must be one of its own time points. The clock repeats from a point at 0.1 ns.

## Measurement

**A wrap's rise could be missed.** The staircase code reports a rise once out has climbed 6 mV, which can come less than 20 ns after the photon that wrapped the counter. The window in which a wrap's rise must start opens 5 ns after the photon.
