# library with a shifter part it does not know
swing 0.30
tail density 2.5 length 1.0
pair length 0.26 density 2.0 4.0
shifter follower nf 4 w 1.5 l 1.0
shifter sink     nf 1 w 2.4 l 1.0
shifter capacitor w 5 l 5
