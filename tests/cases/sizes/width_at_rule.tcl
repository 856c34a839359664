# pair finger width at the contacted minimum
provisional "set from schematic operating points at the slow corner; the sizing loop replaces them"

current 50e-6

device pair     nf 4 w 0.30 l 0.26
device series   nf 4 w 2.0 l 0.26
device follower nf 4 w 2.0 l 0.26
device sink     nf 1 w 0.5 l 1.0
device tail     nf 4 w 3.0 l 1.0

load rppd w 0.5 l 3.1 segments 4
