# Conditions of every bench run. The supply, common mode, step levels, the
# settling band, the noise band, the gain that defines the swing levels and
# the second PSRR+ frequency come from the KOSTA requirements, sections
# "Specification for sc_buffer_1p" and "Release 2" (tests/requirements.test
# holds each to the text); the rest are bench conditions chosen here. All are
# printed beside the figures they made (bin/kosta check). Each corner names its cornerMOShv,
# cornerRES and cornerCAP sections and its temperature.
#
# The corner set: the KOSTA requirements ("Release 2") ask for typical and the
# slow and fast hv sections; a circuit designer signs off over temperature too,
# so each of them, and the skewed sections mos_sf and mos_fs, runs at -40, 27
# and 125 C (sf and fs at -40 and 125 C joined the set after an independent
# harness found the DC gain, DC CMRR and PSRR+ lowest at sf, 125 C, outside
# the set then). Each MOS section goes with its paired RES and CAP sections
# (slow with worst case, fast with best case, typical and skewed with
# typical). This set never narrows. The supply is 3.3 V at every corner.

namespace eval kosta::conditions {
    variable supply 3.3
    variable common_mode 0.6
    variable ibias 10e-6
    # name {mos SECTION res SECTION cap SECTION temp CELSIUS}
    variable corners {
        tt      {mos mos_tt res res_typ cap cap_typ temp 27}
        tt_m40  {mos mos_tt res res_typ cap cap_typ temp -40}
        tt_125  {mos mos_tt res res_typ cap cap_typ temp 125}
        ss      {mos mos_ss res res_wcs cap cap_wcs temp 27}
        ss_m40  {mos mos_ss res res_wcs cap cap_wcs temp -40}
        ss_125  {mos mos_ss res res_wcs cap cap_wcs temp 125}
        ff      {mos mos_ff res res_bcs cap cap_bcs temp 27}
        ff_m40  {mos mos_ff res res_bcs cap cap_bcs temp -40}
        ff_125  {mos mos_ff res res_bcs cap cap_bcs temp 125}
        sf      {mos mos_sf res res_typ cap cap_typ temp 27}
        sf_m40  {mos mos_sf res res_typ cap cap_typ temp -40}
        sf_125  {mos mos_sf res res_typ cap cap_typ temp 125}
        fs      {mos mos_fs res res_typ cap cap_typ temp 27}
        fs_m40  {mos mos_fs res res_typ cap cap_typ temp -40}
        fs_125  {mos mos_fs res res_typ cap cap_typ temp 125}
    }
    # Bench conditions: name value unit meaning. Each is written into every
    # run folder's setup.spice as .param and .csparam (ngspice control blocks
    # read it as a vector of that name).
    variable bench {
        cnet          1e-12  F     "gain of -1: input capacitor and feedback capacitor, each (sc_buffer_1p drives switched-capacitor stages)"
        rnet          100e6  Ohm   "gain of -1: DC path, one resistor across each capacitor (equal, so the ratio stays -1 at every frequency); noiseless in the noise bench"
        rres          10e3   Ohm   "resistive gain of -1 (phase margin labelled, gating nothing): input and feedback resistor, each"
        step_low      0.5    V     "settling: input low level (KOSTA requirements, Release 2: a 500 to 700 mV input step)"
        step_high     0.7    V     "settling: input high level"
        step_edge     0.1e-9 s     "settling: duration of each input edge; settling is timed from its start"
        step_start    20e-9  s     "settling: start of the first (rising) input edge"
        settle_window 200e-9 s     "settling: the final value is read this long after the edge starts; each level is held twice as long"
        settle_band   1e-3   1     "settling: band around the final value, as a fraction of the output step (KOSTA requirements, Release 2: 0.1% settling)"
        trust_band    0.1    1     "settling: the final value read at twice the window must lie within this fraction of the band of it"
        low_freq      1      Hz    "frequency of DC gain, DC CMRR and DC PSRR+"
        psrr_freq     50e3   Hz    "PSRR+ at 50 kHz (KOSTA requirements, Specification for sc_buffer_1p, stretch rows)"
        zout_f1       1e3    Hz    "closed-loop output impedance, first frequency"
        zout_f2       1e6    Hz    "closed-loop output impedance, second frequency"
        zout_f3       10e6   Hz    "closed-loop output impedance, third frequency"
        noise_fstart  10e3   Hz    "noise integrated from (KOSTA requirements, Release 2: 10 kHz to 500 MHz)"
        noise_fstop   500e6  Hz    "noise integrated to"
        load_return   1.65   V     "a load resistor returns to this level, mid-supply (the Nested-Miller op-amp design report returns its 5 kOhm to half its supply, section on DC levels with the load connected)"
        swing_gain    1000   V/V   "output swing: the levels where the gain |dVout/dVin|, with the variant's load, falls to this (KOSTA requirements, Release 2: the gain-of-1000 points)"
    }
    # Numerics of the benches: name, bench, chosen, fine, refine, unit,
    # meaning. Every bench runs at "chosen" (written into each run folder's
    # setup.spice as .param and .csparam; reltol as .options). "fine" is a
    # setting at least 4 times finer that the convergence study (`kosta study
    # VARIANT`, lib/study.tcl) runs beside the main job's figures at every
    # corner of the set in both views; its report, docs/VARIANT/numerics.md,
    # holds each figure within numerics_tolerance (below) with every verdict
    # unchanged, and tests/numerics.test holds these values to the committed
    # reports. refine says what "finer" is: smaller (a step or tolerance at
    # most a quarter), more (points a decade, or a linear sweep's intervals, at
    # least 4 times), solver (the fine run on ngspice's default solver) or none
    # (a search range or window, not a resolution: the same in both). A *_klu
    # numeric of 1 selects KLU for that bench alone; the study also runs such a
    # bench at its chosen numerics on the default solver. The independent decks
    # of tests/cases/independent read none of these and run on the default
    # solver.
    variable numerics {
        reltol              all          1e-5     2.5e-6   smaller 1        "relative tolerance of every bench (.options in setup.spice); the swing bench sets its own"
        ac_points           ac_open_loop 100      400      more    1/decade "open-loop AC sweep, 1 Hz to 10 GHz: points a decade"
        loop_points         loop_gain    50       200      more    1/decade "loop-gain AC sweeps (four), 1 kHz to 100 GHz: points a decade"
        tran_maxstep        settling     50e-12   12.5e-12 smaller s        "settling: maximum time step of the transient"
        settling_klu        settling     0        0        solver  1        "settling: 1 = KLU, 0 = ngspice's default solver (Sparse 1.3); KLU agreed with the default solver at every view-corner of the study at commit 6e960d5, then failed its first time step ('timestep too small') on line_drive_5p's resized schematic at fs, where the default solver ran: not chosen"
        cmrr_points         ac_cmrr      10       40       more    1/decade "CMRR AC sweeps, 1 Hz to 1 kHz (the mismatch runs' too): points a decade"
        psrr_points         ac_psrr      20       80       more    1/decade "PSRR+ AC sweeps, 1 Hz to 1 MHz: points a decade"
        zout_points         zout         20       80       more    1/decade "output impedance AC sweep, 100 Hz to 1 GHz: points a decade"
        noise_points        noise        5001     20001    more    1        "noise: points of the linear sweep from noise_fstart to noise_fstop"
        swing_reltol        swing        1e-7     2.5e-8   smaller 1        "swing: the fine sweeps' relative tolerance (the derivative there needs finer DC solutions; the coarse and medium sweeps run at reltol: at tighter tolerances they failed gmin stepping in the transfer's high-gain middle on extracted views, benches/swing.spice)"
        swing_range         swing        50e-3    50e-3    none    V        "swing: the coarse sweep spans vd = -swing_range .. +swing_range (a search range)"
        swing_coarse_points swing        201      801      more    1        "swing: points of the coarse sweep (where out passes 3 % and 97 % of the supply)"
        swing_mid_points    swing        201      801      more    1        "swing: points of the medium sweep between those (where the gain passes swing_gain)"
        swing_fine_points   swing        101      401      more    1        "swing: points of each fine sweep around a gain point"
        swing_fine_span     swing        3        3        none    1        "swing: each fine sweep spans this many medium steps on either side of its point (a window)"
    }
    # What the convergence study holds each figure to: its value at the chosen
    # numerics within this of its value at the fine ones; by the figure's unit
    # (the specification table's or spec/figures.txt's): degrees and dB
    # absolute, every other unit relative.
    variable numerics_tolerance {relative 1e-3 degrees 0.05 dB 0.05}
}
