* Gear and half of ngspice's own truncation tolerance for circuits with XSPICE devices (trtol 0.5): with a
* looser one, the last inverter of a settle line switches inside one long step and the run stops on
* "timestep too small" (doc/design_notes.rst). Every whole-circuit deck and the clock generator's supply
* sweep read this line, so the sweep tests the options that the converter runs with.
.option method=gear reltol=1e-4 abstol=1e-10 trtol=0.5
