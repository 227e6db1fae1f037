* op_check_planted.sp   channel with the kit's pw2dn from OUT to VDD
* A deliberate false operating point. The kit's diode holds a series
* resistance of about 40 pOhm at this area, and ngspice reports OUT above
* VDD as converged.
.include tests/cases/op_check_channel.spice
Xkit out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=24.4 perim=20.1
.include benches/op_check.spice
.end
