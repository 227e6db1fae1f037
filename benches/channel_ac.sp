* selkie-probe drawn channel: response at the tune voltage nearest 10 Hz
* ----------------------------------------------------------------------------
* channel_ac.sp    drawn channel alone, bias made from kit devices
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6
.param vtune_set=0.5

Vsrc    src     0      dc 0 ac 1
Vfs     fs      0      0
.include benches/electrode_fixture.spice
.include benches/channel_alone_fixture.spice
.include benches/nearest_10hz_voltage.spice

.control
set num_threads=1
if best_vtune lt 0
  echo "no tune voltage gives an output DC within 0.45 to 0.85 V"
  quit 1
end
set op_check_nodes = ( out xch.xota.second )
.endc

* operating point check at the chosen voltage
.include benches/op_check.spice

* full response at the chosen voltage
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
echo "vtune vout" > dc.data
echo "$&v(vtune) $&v(out)" >> dc.data
ac dec 20 0.1 1meg
wrdata ac.data v(out)
.endc
.end
