# Library-wide values from the stack study (doc/stack.rst); the sizing loop never moves them
swing 0.30
tail density 2.5 length 1.0
pair length 0.26 density 2.0 4.0

# the level shifter of every lower-level input and of the buffer's series device
shifter follower nf 4 w 1.5 l 1.0
shifter sink     nf 1 w 2.4 l 1.0
