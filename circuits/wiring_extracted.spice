* Core simulated from its extraction, which holds its own wiring
.param core_wiring = 0
