"""One ngspice layer for the characteriser, the benches and block timing."""
