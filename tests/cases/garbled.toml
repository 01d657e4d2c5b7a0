# garbled: an unclosed table header

name = "garbled"
[network
f = "A"
