# Two rails of one net in a cell that fills its row from edge to edge, so that no branch track lies
# beside it
gaps = [0]
channels = [1, 8]
margin = 0

[[cell]]
name = "wide"
size = [20, 6]
pins = [
    {name = "A", layer = "met2", rect = [1, 2.5, 19, 2.8]},
    {name = "C", layer = "met2", rect = [1, 3.5, 19, 3.8]},
]

[[row]]
instances = [{name = "X1", cell = "wide", nets = {A = "STUCK", C = "STUCK"}}]
