# Conditions of every bench run (KOSTA requirements, sections "Specification for
# sc_buffer_1p" and "Release 2"): supply 3.3 V, the 500 to 700 mV step centred at
# 0.6 V, a 10 uA reference current. Each corner names its cornerMOShv,
# cornerRES and cornerCAP sections and its temperature.
# Only the typical corner is run yet; the slow and fast hv sections are on the unmet list.

namespace eval kosta::conditions {
    variable supply 3.3
    variable common_mode 0.6
    variable ibias 10e-6
    variable corners {
        tt {mos mos_tt res res_typ cap cap_typ temp 27}
    }
}
