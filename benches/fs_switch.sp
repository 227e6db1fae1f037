* selkie-probe channel: on-resistance of the closed reset
* ----------------------------------------------------------------------------
* fs_switch.sp     reset switch resistance over the output range
* ----------------------------------------------------------------------------
.param vdd=1.8 vref=0.6 vtune_set=0.8


* The reset holds SUM and OUT at VREF plus the OTA's offset, so VREF sets
* the level. A DC current into the summing node can leave only through the
* switch, and the OTA moves OUT to keep SUM at VREF.
.csparam vdd_v={vdd}
Vsrc    src     0      dc 0
Vfs     fs      0      {vdd}
.include benches/electrode_fixture.spice
.include benches/channel_alone_fixture.spice
Iprobe  0       xch.sum 0

.control
set num_threads=1
set op_check_nodes = ( out xch.xota.second )
.endc

* operating point check with the reset closed, at VREF
.include benches/op_check.spice

.control
foreach millivolts 300 400 500 600 700 800 900
  let level = $millivolts / 1000
  alterparam vref = $&level
  reset
  alter @iprobe[dc] = 0
  op
  set drop = "$&v(xch.sum) - $&v(out)"
  alter @iprobe[dc] = 1e-6
  op
  let ron_kohm = (v(xch.sum) - v(out) - ($drop)) / 1e-6 / 1000
  echo "ron_kohm_$millivolts = $&ron_kohm"
end
.endc
.end
