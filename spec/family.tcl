# The family sweep (`make family`, lib/family.tcl): the generator run over a
# grid of loads, each point sized by the sizing flow and simulated at the
# typical corner on the schematic view, then held against the rows of the
# sc_buffer_1p specification used as a reference.
#
# The grid is the load only: every load capacitance without and with every
# load resistor (none: no resistor). A point is named after its load,
# cl<C in pF>_r<R>, a decimal point written as p: cl0p5p_rnone, cl5p_r5k;
# its variant (it has no file) is family_<point>.
#
# These are the generator's inputs, not limits: the limits are the
# specification's (spec/sc_buffer_1p.spec) and never change.

namespace eval kosta::family {
    # load_c of every point, F, in the order of the table and the figure.
    variable capacitances {0.5e-12 1e-12 2e-12 5e-12 10e-12}
    # load_r of every point, Ohm or none.
    variable resistors {none 5e3}
    # Held at sc_buffer_1p's values (variants/sc_buffer_1p.tcl) for every
    # point, so that the sweep shows what the load alone does: a point whose
    # load is sc_buffer_1p's (cl1p_rnone) has sc_buffer_1p's inputs. l_min
    # and pins take their defaults (spec/parameters.tcl), as sc_buffer_1p's do.
    variable fixed {
        cc             0.39e-12
        current_budget 700e-6
    }
}
