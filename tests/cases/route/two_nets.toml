# Two nets whose pins interleave across two cells and a ring side, all routed in one channel
gaps = [6]
channels = [1, 8]
margin = 4

[[cell]]
name = "pair"
size = [12, 6]
pins = [
    {name = "D1", layer = "met2", rect = [1, 3.5, 11, 3.8]},
    {name = "D2", layer = "met2", rect = [1, 2.5, 11, 2.8]},
    {name = "B", layer = "met1", rect = [0.04, 5.63, 11.96, 5.96]},
]

[[row]]
instances = [
    {name = "X1", cell = "pair", nets = {D1 = "P", D2 = "M", B = "M"}},
    {name = "X2", cell = "pair", nets = {D1 = "M", D2 = "P", B = "P"}},
]
