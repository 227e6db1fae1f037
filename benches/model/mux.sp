* selkie-probe multiplexer and buffer: settling between slots
* ----------------------------------------------------------------------------
* mux.sp           mux4 and outbuf transient, for the model's fit
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6

* slot timing of the sequencer at 960 kHz
.param tclk=1.041667u
.param tslot={8*tclk}
.param tdead={tclk}
.param tfirst=1u
.param tstop={tfirst + 3*tslot + tdead}

* Channel 0 holds OUT at the start. The next three slots step OUT by +0.5 V,
* -0.5 V and +0.25 V, over the 0.45 to 0.95 V that OUT reaches at 4 mVpp.
* The model's fit and comparison set other levels.
.param level0=0.45 level1=0.95 level2=0.45 level3=0.70

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd      vdd     0        {vdd}
Ibias    ibias   0        1u
Ribias   ibias   0        100meg
Xbias    vdd 0 ibias vbp vbn bias

* ----------------------------------------------------------------------------
* Channel outputs
* ----------------------------------------------------------------------------
* Each channel's follower is 30 kOhm at its level, with the wire to the mux.
Vch0     chs0    0        {level0}
Vch1     chs1    0        {level1}
Vch2     chs2    0        {level2}
Vch3     chs3    0        {level3}
Rch0     chs0    ch0      30k
Rch1     chs1    ch1      30k
Rch2     chs2    ch2      30k
Rch3     chs3    ch3      30k
Cwch0    ch0     0        25f
Cwch1    ch1     0        25f
Cwch2    ch2     0        25f
Cwch3    ch3     0        25f

* ----------------------------------------------------------------------------
* Enables
* ----------------------------------------------------------------------------
* Flip-flop outputs with 0.15 ns edges. EN0 is high at the operating point,
* and each later enable rises one dead phase after the previous one falls.
Ven0     en0     0        pulse({vdd} 0 {tfirst} 0.15n 0.15n 1 2)
Ven1     en1     0        pulse(0 {vdd} {tfirst + tdead} 0.15n 0.15n {tslot - tdead} 1)
Ven2     en2     0        pulse(0 {vdd} {tfirst + tslot + tdead} 0.15n 0.15n {tslot - tdead} 1)
Ven3     en3     0        pulse(0 {vdd} {tfirst + 2*tslot + tdead} 0.15n 0.15n {tslot - tdead} 1)

* ----------------------------------------------------------------------------
* Multiplexer, buffer and lead
* ----------------------------------------------------------------------------
Xmux     vdd 0 ch0 ch1 ch2 ch3 en0 en1 en2 en3 muxout mux4
Cwmux    muxout  0        20f
Xbuf     vdd 0 muxout out out vbp vbn outbuf
Clead    out     0        10p
Rlead    out     0        1meg

.csparam tclk_v={tclk} tfirst_v={tfirst} tstop_v={tstop}
.csparam level0_v={level0} level1_v={level1} level2_v={level2} level3_v={level3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option reltol=1e-5
save v(out) v(muxout)

* The step cap resolves the slew and the first 100 ns of settling.
tran 2n $&tstop_v 0 2n
wrdata mux.data v(out) v(muxout)
echo "tclk tfirst tstop level0 level1 level2 level3" > mux.meta
echo "$&tclk_v $&tfirst_v $&tstop_v $&level0_v $&level1_v $&level2_v $&level3_v" >> mux.meta
.endc
.end
