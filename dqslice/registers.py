CODE_OHM = 1000              # output resistance of a register bit that drives a static code
