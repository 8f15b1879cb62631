* opamp_ideal: single-pole, slew-limited op-amp model for DIAGNOSTIC benches only (ideal elements).
* GBW = {{ (gbw/1e6)|n }} MHz, slew = {{ (sr/1e6)|n }} V/us, DC gain {{ a0|n }}; output ideal (no output resistance).
* gm stage with a tanh current limit into C1: GBW = gm/(2 pi C1), SR = Imax/C1.
.subckt {{ name }} inp inn out vdd vss
.param c1=1e-12 gm={{ (2*3.141592653589793*gbw)|n(8) }}*c1 imax={{ sr|n(8) }}*c1 ro={{ a0|n(8) }}/gm
Bin 0 n1 I='imax*tanh(gm*(v(inp)-v(inn))/imax)'
C1 n1 0 {c1}
R1 n1 0 {ro}
* output state held inside the supplies (a real output stage cannot leave them): without it the slow
* models wound up to ~3 V during the start-up and never recovered, which read as a failed bench
Bclamp 0 n1 I='1e-2*(max(-v(n1),0) - max(v(n1)-v(vdd),0))'
* output referenced to the input common mode so that the model sits at mid-range at zero input
Eout out 0 n1 0 1
.ends {{ name }}
