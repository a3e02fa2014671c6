* Test input written for this project (tests/benches.test): an ideal op-amp
* with the block's pins, made of ideal sources, resistors and capacitors, so
* that each bench in benches/ can be run on a circuit whose figures are known
* in closed form. It is never part of the block. The subcircuit carries the
* variant's name because the run folder's dut.spice instantiates that name;
* tests/benches.test writes copies with other parameter defaults.
*
*   differential gain a0 with poles p1, p2, p3 (Hz), zero output resistance
*   unless rout is set; common-mode gain acm (through the same poles); supply
*   gain avdd added at the output (flat in frequency); a lag-lead doublet (pole
*   at fz/(1+dz), zero at fz) for a slow settling tail when dz > 0; with
*   clamp 1 the output is clamped between vmin and vmax by a tanh (the DC
*   transfer for the swing bench);
*   slew limits: the first pole's capacitor is charged by at most irise and
*   discharged by at most ifall (A); a resistor rn in series with inp, the
*   only noisy element;
*   vdd draws isup; ibias is held by a resistor to vdd.
.subckt sc_buffer_1p inp inn out vdd vss ibias
+ a0=1e4 p1=10e3 p2=1e9 p3=10e9 acm=1 avdd=0 fz=1e6 dz=0 vmin=0.02 vmax=3.22
+ irise=1 ifall=1 rn=1 isup=1e-3 rout=0 vmid=0.6 clamp=0
Rn    inp  inpn {rn}
* First stage: transconductance into R1 || C1 with slew limits; gain a0 at DC.
.param r1=1e3
.param gm1={a0/r1}
.param c1={1/(2*3.141592653589793*p1*r1)}
B1    vss  n1  I = max(min(({gm1})*((v(inpn)-v(inn)) + ({acm/a0})*((v(inpn)+v(inn))/2 - ({vmid}))), ({irise})), -({ifall}))
R1    n1   vss {r1} noisy=0
C1    n1   vss {c1}
* Second and third poles.
E2    n2a  vss n1 vss 1
R2    n2a  n2  1e3 noisy=0
C2    n2   vss {1/(2*3.141592653589793*p2*1e3)}
E3    n3a  vss n2 vss 1
R3    n3a  n3  1e3 noisy=0
C3    n3   vss {1/(2*3.141592653589793*p3*1e3)}
* Lag-lead doublet: pole at fz/(1+dz), zero at fz.
E4    n4a  vss n3 vss 1
R4a   n4a  n4  {1e3*dz + 1e-6} noisy=0
R4b   n4   n4c 1e3 noisy=0
C4    n4c  vss {1/(2*3.141592653589793*fz*1e3)}
* Output: y = vmid + v(n4) + avdd (v(vdd) - 3.3) (the supply gain flat, after
* the poles), passed straight (clamp 0) or through the tanh clamp between vmin
* and vmax (clamp 1), then rout. Every parameter in a B-source expression is
* put in parentheses: ngspice inserts a braced expression's text unbracketed
* (seen here: x/{(a-b)/2} evaluated as x/(a-b)/2).
.param vcentre={(vmin+vmax)/2}
.param vhalf={(vmax-vmin)/2}
B5    n5   vss V = ({clamp}) > 0.5 ? ({vcentre}) + ({vhalf})*tanh((v(n4) + ({vmid}) + ({avdd})*(v(vdd)-3.3) - ({vcentre}))/({vhalf})) : v(n4) + ({vmid}) + ({avdd})*(v(vdd)-3.3)
Rout  n5   out {rout + 1e-6} noisy=0
Isup  vdd  vss {isup}
Rbias vdd  ibias 100e3 noisy=0
.ends sc_buffer_1p
