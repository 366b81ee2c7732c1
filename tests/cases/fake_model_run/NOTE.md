Test input: a hand-written stand-in for the model bench's run folders at the three corners, with made-up figures. It is not a simulation and no datasheet may be published from it.
