kit = "sky130"

[[diffpair]]
device = "nfet"
w = 2
l = 1
fingers = 2

[[diffpair]]
device = "nfet"
w = 2
l = 1
fingers = 4

[[tapring]]
inner_width = 5
inner_height = 5
ring_width = 0.34

[[tapring]]
inner_width = 24
inner_height = 12
ring_width = 0.5
