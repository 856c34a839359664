# library swing with a stray command
swing 0.35
vdd 1.2
