# line_drive_5p: the KOSTA requirements' second variant ("Release 2": 5 pF in
# parallel with 5 kOhm). The requirements give it no table of limits: it is
# printed against the rows of the specification for sc_buffer_1p as a
# reference, gating nothing (spec/parameters.tcl, reference_table).
#
# The load resistor goes from out to vss, as every loaded bench places the
# variant's load (lib/sim.tcl, setup_text): the benches have no mid-supply
# node (their one reference is the 0.6 V common mode), and to vss the
# resistor draws DC current at every output level (120 uA at the 0.6 V rest
# level), which M8, the class-A stage's current-source pull-up, must supply:
# the harder case for this output stage. The sizing flow counts it in M8's
# current and in the supply current.
#
# cc 0.5 pF: of 0.5 and 1 pF tried at this budget (kosta size on scratch
# copies), 0.5 pF gave the higher unity-gain frequency (60 against 38 MHz at
# the worst refinement corner) at a similar DC gain. current_budget: the
# same 700 uA as sc_buffer_1p, under the reference supply row.

kosta::variant line_drive_5p {
    use            "line driver: 5 pF in parallel with 5 kOhm to vss"
    load_c         5e-12
    load_r         5e3
    cc             0.5e-12
    current_budget 700e-6
}
