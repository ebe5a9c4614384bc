Havlic dead time and photon pulse
.include $ROOT/benches/lib/spad.sp
.include $ROOT/benches/lib/prescaler_cosim.sp
.include $ROOT/benches/lib/frontend.sp

* one photon, its dead time, its pulse and the iref pin current
.include $ROOT/benches/lib/pulse.sp
.end
