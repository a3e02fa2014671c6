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
# so each of the three runs at -40, 27 and 125 C, and the skewed sections
# mos_sf and mos_fs run at 27 C. Each MOS section goes with its paired RES and
# CAP sections (slow with worst case, fast with best case). This set never
# narrows. The supply is 3.3 V at every corner.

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
        fs      {mos mos_fs res res_typ cap cap_typ temp 27}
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
        tran_maxstep  20e-12 s     "settling: maximum time step (reltol 1e-5 is set for every bench)"
        low_freq      1      Hz    "frequency of DC gain, DC CMRR and DC PSRR+"
        psrr_freq     50e3   Hz    "PSRR+ at 50 kHz (KOSTA requirements, Specification for sc_buffer_1p, stretch rows)"
        zout_f1       1e3    Hz    "closed-loop output impedance, first frequency"
        zout_f2       1e6    Hz    "closed-loop output impedance, second frequency"
        zout_f3       10e6   Hz    "closed-loop output impedance, third frequency"
        noise_fstart  10e3   Hz    "noise integrated from (KOSTA requirements, Release 2: 10 kHz to 500 MHz)"
        noise_fstop   500e6  Hz    "noise integrated to"
        noise_points  5001   1     "noise: points of the linear sweep from noise_fstart to noise_fstop"
        swing_gain    1000   V/V   "output swing: the levels where the unloaded gain |dVout/dVin| falls to this (KOSTA requirements, Release 2: the gain-of-1000 points)"
    }
}
