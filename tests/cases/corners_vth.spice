* KOSTA corner test (tests/corners.test): threshold voltages at the operating
* point, read from the device models, so that a test can tell which corner
* section and temperature a run folder really loaded. The circuit is
* benches/op.spice's: the unity-gain buffer, input at vcm, the variant's
* load. M5 is the second-stage hv NMOS (source and body on vss), M7 the tail
* hv PMOS (source and body on vdd); ngspice 45 reports both as positive
* numbers (0.61 V and 0.69 V at tt on sc_buffer_1p).
* Run folder: setup.spice and dut.spice as written by kosta::sim::prepare_run.

.include setup.spice
.include dut.spice

Vdd   vdd   0   {vsup}
Vss   vss   0   0
Ibias ibias vss {ibias}
Vin   inp   vss {vcm}
XLOAD out   vss load
XDUT  inp out out vdd vss ibias dut

.control
set num_threads=1
save @n.xdut.x1.xm5.nsg13_hv_nmos[vth] @n.xdut.x1.xm7.nsg13_hv_pmos[vth]
op
let vth_m5 = @n.xdut.x1.xm5.nsg13_hv_nmos[vth]
let vth_m7 = @n.xdut.x1.xm7.nsg13_hv_pmos[vth]
echo KOSTA vth_m5 $&vth_m5
echo KOSTA vth_m7 $&vth_m7
.endc
.end
