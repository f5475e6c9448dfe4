* Core simulated from its schematic: its own wiring estimate is on
.param core_wiring = 1
