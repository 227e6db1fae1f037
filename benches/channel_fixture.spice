* ----------------------------------------------------------------------------
* channel_fixture.spice   one channel driven as the chip drives it
* ----------------------------------------------------------------------------
* The deck sets vdd, vref and code, and the source Vsrc on node src.

.include benches/drive_fixture.spice

* electrode
.include benches/electrode_fixture.spice

* well junctions of the channel, which its cell leaves out
.include cells/channel_wells.spice

* device under test
Vfs    fs  0 0
Xch    vdd 0 in out vref vtune vbp vbn fs channel
Xwells vdd 0 out vref channel_wells
Xdac   vdd 0 vref tune0 tune1 tune2 tune3 tune4 vbp vtune tune_dac
Xbias  vdd 0 ibias vbp vbn bias

* next stage
* The channel's mux4 input is switched on into the bus, which carries the
* buffer's input, so the output sees its heaviest load.
Xmux   vdd 0 out vref vref vref en0 enoff enoff enoff bus mux4
Ren0   vdd   en0   1k
Renoff enoff 0     1k
Cbus   bus   0     0.2p

* nodes that the operating point check holds
* Magic's netlist names the second-stage node xota_second. signoff gives a
* deck's schematic name that form itself, but the model bench's own runs
* do not, so the name is chosen from an operating point. Unquoted, ngspice
* splits $?&v(...) at the & and reads 0.
.control
op
set op_check_extracted = "$?&v(xch.xota_second)"
if $op_check_extracted
  set op_check_nodes = ( out xch.xota_second )
else
  set op_check_nodes = ( out xch.xota.second )
end
destroy
.endc
