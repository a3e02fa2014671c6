# The proof of the KOSTA requirements ("Release 1"): "recompute the report's
# pole pair (80 kHz and 1600 MHz) and check its predicted 388 MHz crossover
# and 75 degrees". The figures below are the Two-stage Miller op-amp design
# report's (section 4), each with the precision it is printed to: half a unit
# of its last printed digit ("388MHz" holds 387.5 to 388.5 MHz, "75o" 74.5 to
# 75.5 degrees). The model's figure at the proof's A0 is held to that range
# (kosta::model::proof_verdicts); a figure outside it stands on the unmet
# list with the attempts below and the analysis that kosta proof prints.

namespace eval kosta::proof {
    # The report's pole pair, in Hz.
    variable fp1 80e3
    variable fp2 1600e6
    # The proof's A0: the report's DC gain requirement (section 4); the report
    # does not print the A0 of its MATLAB model.
    variable a0 5000
    # figure  printed  unit  half_of_last_digit  text
    variable report_figures {
        crossover_hz_beta_1 388e6 MHz     0.5e6 "crossover of the open loop (beta 1)"
        phase_margin_beta_1 75    degrees 0.5   "phase margin of the open loop (beta 1)"
    }
    # The recorded attempts to reach the report's pair of figures with this
    # model: name, how A0 is chosen ({a0 VALUE}, or {FIGURE TARGET}: the A0
    # that gives that figure exactly), and what the attempt tries.
    variable attempts {
        a0_requirement {a0 5000}                      "the report's DC gain requirement, section 4"
        a0_crossover   {crossover_hz_beta_1 388e6}    "chosen for the printed 388 MHz"
        a0_phase       {phase_margin_beta_1 75}       "chosen for the printed 75 degrees"
    }
}
