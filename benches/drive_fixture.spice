* ----------------------------------------------------------------------------
* drive_fixture.spice   supplies, references and tune bits
* ----------------------------------------------------------------------------
* The deck sets vdd, vref and code.

* tune code bits
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}

* supplies and references
Vdd    vdd     0  {vdd}
Vvref  vrefs   0  {vref}
Rvref  vrefs   vref 100
Ibias  ibias   0  1u
Ribias ibias   0  100meg

* tune bits through 1 kOhm
Vt0 t0s 0 {vdd*b0}
Vt1 t1s 0 {vdd*b1}
Vt2 t2s 0 {vdd*b2}
Vt3 t3s 0 {vdd*b3}
Vt4 t4s 0 {vdd*b4}
Rt0 t0s tune0 1k
Rt1 t1s tune1 1k
Rt2 t2s tune2 1k
Rt3 t3s tune3 1k
Rt4 t4s tune4 1k
