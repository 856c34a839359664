* one load of the library's replica, six rppd segments of 0.5 by 3 um, with 0.3 V across it
vtop top 0 0.3
xr1 top r1 top rppd w=0.5u l=3u b=0 m=1
xr2 r1 r2 top rppd w=0.5u l=3u b=0 m=1
xr3 r2 r3 top rppd w=0.5u l=3u b=0 m=1
xr4 r3 r4 top rppd w=0.5u l=3u b=0 m=1
xr5 r4 r5 top rppd w=0.5u l=3u b=0 m=1
xr6 r5 bottom top rppd w=0.5u l=3u b=0 m=1
vbottom bottom 0 0

.control
op
let resistance_ohm = 0.3 / i(vbottom)
print resistance_ohm
.endc
.end
