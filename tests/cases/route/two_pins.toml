# Two cells side by side under one channel, a rail of each on net N
gaps = [6]
channels = [1, 8]
margin = 4

[[cell]]
name = "left"
size = [12, 6]
pins = [{name = "A", layer = "met2", rect = [1, 2.5, 11, 2.8]}]

[[cell]]
name = "right"
size = [8, 4]
pins = [{name = "A", layer = "met2", rect = [1, 1.5, 7, 1.8]}]

[[row]]
instances = [{name = "X1", cell = "left", nets = {A = "N"}}, {name = "X2", cell = "right", nets = {A = "N"}}]
