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

[[diffpair]]
device = "nfet"
w = 2
l = 1
fingers = 8

[[diffpair]]
device = "pfet"
w = 4
l = 0.5
fingers = 2

[[diffpair]]
device = "pfet"
w = 0.5
l = 2
fingers = 2

[[mirror]]
device = "nfet"
w = 2
l = 1
ratio = "1:1"
unit_fingers = 2

[[mirror]]
device = "nfet"
w = 2
l = 1
ratio = "1:4"
unit_fingers = 2

[[mirror]]
device = "pfet"
w = 2
l = 1
ratio = "1:2"
unit_fingers = 2

[[mirror]]
device = "nfet"
w = 2
l = 1
ratio = "1:4:1"
unit_fingers = 2

[[mirror]]
device = "pfet"
w = 0.5
l = 2
ratio = "4:7:7"
unit_fingers = 2

[[switch]]
device = "nfet"
w = 1
l = 0.5

[[switch]]
device = "nfet"
w = 4
l = 0.5

[[switch]]
device = "pfet"
w = 1
l = 0.5

[[switch]]
device = "pfet"
w = 2
l = 0.5

[[caparray]]
unit_width = 6
unit_height = 6
groups = "4:4"

[[caparray]]
unit_width = 10
unit_height = 10
groups = "1:1:2:4"

[[caparray]]
unit_width = 4.25
unit_height = 4.25
groups = "4:4"

[[caparray]]
unit_width = 5.35
unit_height = 5.35
groups = "4:4"

[[tapring]]
inner_width = 5
inner_height = 5
ring_width = 0.34
encloses = {switch = {device = "nfet", w = 1, l = 0.5}}

[[tapring]]
inner_width = 24
inner_height = 12
ring_width = 0.5
encloses = {diffpair = {device = "nfet", w = 2, l = 1, fingers = 2}}

[[nwellring]]
inner_width = 5
inner_height = 5
ring_width = 0.34
encloses = {switch = {device = "pfet", w = 2, l = 0.5}}

[[nwellring]]
inner_width = 24
inner_height = 12
ring_width = 0.5
encloses = {diffpair = {device = "pfet", w = 4, l = 0.5, fingers = 2}}
