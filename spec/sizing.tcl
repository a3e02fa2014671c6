# Choices of the sizing flow (lib/size.tcl, `kosta size VARIANT`): the
# settings that the Two-stage Miller op-amp design report, section 4, leaves
# to the designer (inversion levels, the pole pair, margins). They are not
# limits: the limits are the specification's (spec/<variant>.spec) and never
# change. The aims below are tighter than those limits, so that the
# schematic at three corners stands for the whole corner set in both views.
# Where a value comes from a measurement, the run is named.
#
# name value unit why

namespace eval kosta::size {
    variable choices {
        table_temp      27     C    "temperature of the gm/ID tables the sizes are read from (typical corner); the other temperatures are reached by the refinement runs"
        gain_margin     2.0    1    "the DC gain aimed at is the DC gain row times this: on the bench-chosen design the gain at ss 125 C was 0.54 of typical (make all at the previous stop)"
        ugf_aim_factor  1.4    1    "gm1 = wu*Cc is set for a crossover of the unity-gain frequency row times this; the two-pole model has no zero, and on the bench-chosen design the left-half-plane zero of Rz-Cc lifted the simulated crossover about 1.4 times above gm1/(2 pi Cc) (198 MHz against 139 MHz at tt); the refinement adjusts gm1 and Rz from the simulated figure"
        pm_aim          75     degrees "phase margin the model's pole pair is chosen for, in the loop the gain of -1 closes (beta 1/2)"
        gm_id_pair      7      S/A  "inversion level of the input pair M1/M2 (moderate inversion: gm per current for the first stage)"
        gm_id_mirror    4      S/A  "inversion level of the mirror M3/M4 (strong inversion: low gm of the mirror device lowers its noise and offset share)"
        gm_id_second    5      S/A  "inversion level of the second stage M5 (its gm per current against its gate capacitance at the first stage output; step 4)"
        gm_id_source    4      S/A  "inversion level of the PMOS current sources M6/M7/M8 (strong inversion for matching)"
        vds_pair        0.9    V    "VDS of M1/M2 at the bench's operating point: the tail about 1.4 V above the 0.6 V common mode (the pair's body is on vdd), the mirror node about 1.1 V"
        vds_mirror      1.0    V    "VDS of M3/M4: the mirror's gate-source voltage"
        vds_tail        1.3    V    "VDS of M7: vdd less the tail node"
        vds_diode       1.2    V    "VDS of the diode M6: its own gate-source voltage"
        c1_fraction     0.8    1    "M5's gate capacitance at most this times Cc (equation (9), wp2 = gm5/CL, assumes the first stage's output capacitance small; the bench-chosen design had 0.3 pF against 0.39 pF)"
        mirror_accuracy 0.01   1    "current error allowed from the VDS difference between M6 and M8 (VDS8 - VDS6 over the Early voltage gm*ro/(gm/ID)); sets the sources' length with the gain rule"
        bypass_ratio    5      1    "gate capacitance of the bias bypass M9 against the gate capacitance of M6+M7+M8 (README, 'The bias-node bypass': 300 x 10 um against 1.85 pF moved the final value 0.038 bands)"
        bypass_length   10     um   "length of M9 (a capacitor: long, so its gate area is large for its drain and source)"
        rz_width        1      um   "drawn width of Rz (rppd)"
        finger_max      20     um   "widest gate finger of M1 to M8; the pair and the mirror get an even finger count"
        bypass_finger   30     um   "widest gate finger of M9"
        width_grid      0.1    um   "finger widths are rounded up to this"
        iterations      8      1    "refinement: most simulate-compare-adjust rounds (a count, never a time)"
        refine_corners  {tt ss_125 ff_125} - "refinement runs every bench of the schematic at these corners: the worst corners of every binding row on the bench-chosen design"
        rz_step         1.25   1    "refinement: Rz is multiplied by this when the phase margin is short (a larger Rz moves the left-half-plane zero down and adds phase; README, 'How the sizes were chosen')"
        drift_aim       0.04   bands "refinement: the settling bench's final value may move at most this between one and two windows in the schematic (the bench refuses 0.1 bands; the extracted view moved about twice the schematic's on the bench-chosen design: 0.08 against 0.038)"
        bypass_step     1.5    1    "refinement: the bypass ratio is multiplied by this when settling is long"
        gain_step_min   1.1    1    "reference variants (no table of their own): the pair is lengthened for DC gain only while one length step raises the first-stage gain by at least this factor (the tables' first-stage gain: the mirror's output conductance bounds it, and each step adds gate capacitance at the inputs); a variant with its own table is lengthened until the aim or the longest length"
        budget_rounds   20     1    "reference variants: most rounds of scaling the crossover aimed at until the sized currents fit the current budget (a count)"
        budget_fill     0.99   1    "reference variants: each scaling round aims at this fraction of the budget, so that the rounds end inside it"
        pair_cgg_fraction  0.2 1    "reference variants: the pair is lengthened for DC gain only while its gate capacitance stays at most this times the network capacitor Cnet (it divides the feedback factor of the gain of -1; the pair of sc_buffer_1p has about 0.14 x)"
        mirror_pole_factor 2   1    "reference variants: the mirror is lengthened for DC gain only while its pole gm3/(Cgg3+Cgg4) stays at least this times the crossover gm1/Cc (the pole and the zero at twice it form a doublet whose slow tail the settling bench sees)"
        change_slack    0.01   1    "reference variants: a change is undone for making an earlier row of the rules' order miss its aim only when that row falls short by more than this fraction of its aim (a phase margin 0.06 degrees under 66, seen on a family point, is the scatter of a bypass change, not its cost)"
        pm_trade_margin 4      degrees "reference variants: with the budget spent, current moves from the second stage to the first for the unity-gain frequency only while the worst phase margin stands this far above its aim"
        trade_step      1.25   1    "reference variants: gm1 grows by at most this factor a round when current moves from the second stage"
        budget_step_min 1.01   1    "reference variants: the unity-gain-frequency rule acts only when the budget lets gm1 grow by at least this factor"
    }
    # Refinement aims per binding row: {scale F} multiplies the row's limit,
    # {add D} adds to it. Each is tighter than the row's limit by the
    # difference measured between the schematic at the refinement corners and
    # the other views/corners on the bench-chosen design (make all at that time:
    # extracted against schematic ugf 0.85, phase margin -3.2 degrees, DC gain
    # -0.2 %; the CMRR of the mismatch runs 5 dB under the nominal).
    variable aims {
        dc_gain        {scale 1.05}
        ugf            {scale 1.25}
        phase_margin   {add 6}
        settling_0p1   {scale 0.85}
        supply_current {scale 0.97}
        cmrr_dc        {add 6}
    }
}
