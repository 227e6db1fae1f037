# selkie-probe

selkie-probe is a four-channel neural-recording front end for a wearable
neural-interface chip, in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). Each
channel is a capacitively coupled amplifier with 40 dB of gain, a low cutoff
tuned by a 5-bit code and at most 8 uVrms of input noise from 100 Hz to
10 kHz. It blocks a 300 mV electrode offset. The four channels are
time-division multiplexed at 30 kS/s each onto one buffered lead.

```
 IN0 --| Cin |--+--[ OTA ]--+-- CH0 --+
                +--Cf || R--+         |
 IN1..IN3   (three more channels)     +--[ mux4 ]-- MUXOUT --[ outbuf ]-- OUT (10 pF lead)
                                      |     ^ EN[3:0]
 VREF ----- OTA non-inverting inputs  |  [ sequencer ] <-- CLK, RST_N   --> SYNC
 TUNE[4:0] --[ tune_dac ]-- VTUNE --> pseudo-resistor gates of all channels
 IBIAS -----[ bias ]-- VBP, VBN ----> OTAs, outbuf, tune_dac
```

The low cutoff is set by two series subthreshold nfet pseudo-resistors in
each channel's feedback path. Their gates follow a replica nfet whose source
sits on a tap of a resistor string from VREF to VSS, so threshold, supply
and resistor corner drop out of the map from code to cutoff.

## 1 Results

The table below holds the specification's rows as measured by
`signoff run signoff/selkie.toml` on this revision. Every figure is from
the schematic (transistors with junction areas and estimated wire loads);
no block is drawn yet. Gain, noise and THD are at the tune code nearest
10 Hz, which each bench finds itself.

RESULTS_TABLE

## 2 Use

The project needs these tools on the PATH: ngspice 45 with XSPICE and
`vlnggen`, Verilator, Python 3 with numpy, scipy and pytest, and
`signoff`, the sign-off command of this machine. The last line that
`signoff` prints is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

Run the tests of the measurement code and the sequencer's lint:

    make test

Run the whole path (four channels, tune generator, bias, mux, buffer and
the sequencer in d_cosim) at the typical corner:

    make system

Other targets are `make sim BENCH=ac CORNER=slow_cold` for one bench at one
corner, and `make signoff` for the full sign-off.

## 3 Layout of the repository

The directories below hold the sources.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, and the top level selkie.spice |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench of the sign-off |
| measure/ | post scripts that turn bench output into figures |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review and design failures |

## 4 References

The design follows R. H. Olsson III, D. L. Buhl, A. M. Sirota, G. Buzsaki
and K. D. Wise, "Band-Tunable and Multiplexed Integrated Circuits for
Simultaneous Recording and Stimulation With Microelectrode Arrays", IEEE
Transactions on Biomedical Engineering, 2005, section II (preamplifier and
tunable subthreshold resistance) and section IV.A (multiplexer crosstalk).
