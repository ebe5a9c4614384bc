Havlic dead time on the drawn quench
.include $ROOT/benches/lib/spad.sp
.include $ROOT/benches/lib/prescaler_cosim.sp
.include $ROOT/benches/lib/frontend.sp

* blocks around the quench
* The quench's own configuration lists the quench alone, so the deck brings the bias block, the
* one-shot and both shifters as schematics, and each corner holds its own bias levels.
.include $ROOT/circuits/havlic_bias.sp
.include $ROOT/circuits/havlic_oneshot.sp
.include $ROOT/circuits/havlic_ls_up.sp
.include $ROOT/circuits/havlic_ls_down.sp

* one photon, its dead time, its pulse and the iref pin current
.include $ROOT/benches/lib/pulse.sp
.end
