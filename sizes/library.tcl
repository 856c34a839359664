# Library-wide values from the stack study (doc/stack.rst); the sizing loop never moves them
swing 0.30
tail density 2.5 length 1.0
lower density 2.5
pair length 0.26 density 0.5 1.0

# the replica half-cell of mcml_bias and of its stand-in
replica current 30e-6 upper 2.5 load rppd w 0.5 l 3.0 segments 6

# the level shifter of every lower-level input
shifter follower nf 32 w 6.0 l 1.0
shifter sink     nf 8 w 2.4 l 1.0

# the buffer's copy, its input tied to VDD
tied follower nf 8 w 1.27 l 1.0
tied sink     nf 1 w 0.6 l 1.0
