* op_check_missing.sp   check asked for a node that the circuit lacks
.include tests/cases/op_check_channel.spice
.control
set op_check_nodes = ( out xch.xota_second )
.endc
.include benches/op_check.spice
.end
