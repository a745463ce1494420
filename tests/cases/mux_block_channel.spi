* Stand-in channel: 50 uA into com, a conductance from com to the pin that the measurement sweeps
Icom 0 com 50u
Vpin fuse0 0 0
Bchannel com fuse0 I = v(com, fuse0) / ({r_base} + {r_slope} * v(fuse0))
