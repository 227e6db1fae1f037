* op_check_wells.sp   channel with the project's well junctions
.include tests/cases/op_check_channel.spice
.include benches/op_check.spice
.end
