# Two cells side by side, each with a metal3 pin on net N that reaches the facing edge and a metal2
# rail on net S 100 nm under it, whose stubs pass under N's branches
gaps = [6]
channels = [1, 8]
margin = 4

[[cell]]
name = "west"
size = [12, 6]
pins = [
    {name = "A", layer = "met3", rect = [6, 2.5, 12, 3]},
    {name = "R", layer = "met2", rect = [1, 2.1, 11, 2.4]},
]

[[cell]]
name = "east"
size = [12, 6]
pins = [
    {name = "A", layer = "met3", rect = [0, 2.5, 6, 3]},
    {name = "R", layer = "met2", rect = [1, 2.1, 11, 2.4]},
]

[[row]]
instances = [
    {name = "X1", cell = "west", nets = {A = "N", R = "S"}},
    {name = "X2", cell = "east", nets = {A = "N", R = "S"}},
]
