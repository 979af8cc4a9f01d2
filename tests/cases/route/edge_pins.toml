# Two cells side by side under one channel, their metal3 pins on nets N and M reaching the edges
# that face each other
gaps = [6]
channels = [1, 8]
margin = 4

[[cell]]
name = "west"
size = [12, 6]
pins = [
    {name = "A", layer = "met3", rect = [6, 2.5, 12, 3]},
    {name = "C", layer = "met3", rect = [4, 3.5, 12, 4]},
]

[[cell]]
name = "east"
size = [12, 6]
pins = [
    {name = "A", layer = "met3", rect = [0, 2.5, 6, 3]},
    {name = "C", layer = "met3", rect = [0, 3.5, 8, 4]},
]

[[row]]
instances = [
    {name = "X1", cell = "west", nets = {A = "N", C = "M"}},
    {name = "X2", cell = "east", nets = {A = "N", C = "M"}},
]
