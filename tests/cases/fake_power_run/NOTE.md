Test input: a hand-written stand-in for the power bench's command.log with the split by supply, made-up figures. It is not a simulation.
