# Simulation benches
