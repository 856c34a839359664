# library with no lower pair density
swing 0.30
tail density 2.5 length 1.0
pair length 0.26 density 2.0 4.0
replica current 30e-6 upper 2.5 load rppd w 0.5 l 3.0 segments 6
shifter follower nf 4 w 1.5 l 1.0
shifter sink     nf 1 w 2.4 l 1.0
tied follower nf 8 w 1.27 l 1.0
tied sink     nf 1 w 0.6 l 1.0
