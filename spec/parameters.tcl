# The generator's parameters (KOSTA requirements, "Release 2": load C, load
# R, Cc, L and current budget), with the variant's use and its pinned sizes.
# A variant file (variants/NAME.tcl) gives these keys and no others;
# lib/params.tcl fills in the defaults and checks every value against its
# kind and range before any stage writes anything.
#
# These are the generator's inputs, not limits: the limits are the
# specification's (spec/<variant>.spec) and never change.
#
# name  kind  default  unit  range  meaning
#   kind:    text (one non-empty line), number, number_or_none (a number or
#            the word none), pins (device -> size, see below)
#   default: a value, "required" (no default: the variant file must give
#            it), or "kit" (the low end of the range, read from the kit)
#   range:   {low high} in the unit, both ends allowed, or a name that
#            lib/params.tcl computes from the kit's files (kosta::params::range):
#              cmim_range   the capacitance of the smallest to the largest
#                           square cap_cmim the kit's Magic generator draws
#                           (its wmin and wmax), at the typical constants
#                           measured in tables/passives.txt
#              model_length the lengths valid for both hv models, read from
#                           the kit's sg13g2_moshv_parm.lib
#
# pins: {DEVICE {w W l L nf NF} ...} for MOS, {Rz {w W l L}}, {Cc {w W l L}}
# (um, total width, gate fingers). A pinned device keeps that size whatever
# the sizing flow computes; `kosta size` prints it as a pin. Each pin is held
# to the kit: MOS L within the model's valid range, finger width at least the
# model header's smallest W, nf a whole number of at least 1; rppd and
# cap_cmim within the kit generator's limits.

namespace eval kosta::parameters {
    variable table {
        use            text           required  -    -            "what the variant is for, in one line"
        load_c         number         required  F    {0.5e-12 10e-12} "load capacitance from out to vss, placed by every loaded bench; the range is the span the family sweep (make family) runs the generator over"
        load_r         number_or_none none      Ohm  {1e3 1e9}    "load resistance from out to the load return, mid-supply (load_return of spec/conditions.tcl; none: no resistor); at 1 kOhm and the 0.6 V rest level of out, 1.05 mA flows from it into out"
        cc             number         required  F    cmim_range   "Miller capacitor, drawn as one square cap_cmim"
        l_min          number         kit       um   model_length "L: the shortest gate length the sizing flow may give any transistor; every length rule picks from the gm/ID tables' lengths at or above it"
        current_budget number         700e-6    A    {100e-6 1.5e-3} "supply current the sizing may spend, the 10 uA reference included (a load resistor's current is the return source's, not vdd's); the default leaves 50 uA under the specification's 750 uA supply row"
        pins           pins           {}        -    -            "device sizes pinned by hand, kept whatever the flow computes"
    }
    # A variant without a specification table of its own (no
    # spec/<variant>.spec) is printed against this one, headed as a
    # reference and gating nothing: the KOSTA requirements give limits for
    # sc_buffer_1p only.
    variable reference_table sc_buffer_1p
}
