# mcml_buf_1 sizes
provisional "set from the stack study's operating point; the sizing loop replaces them"

current 30e-6

device pair   nf 6 w 2.0 l 0.26
device series nf 8 w 1.5 l 0.26
device tail   nf 4 w 3.0 l 1.0

load rppd w 0.5 l 3.0 segments 6
