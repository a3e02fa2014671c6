# Mismatch runs (kosta::mc, `make mc`): the seeds the gate's runs use and the
# corner they run at. The KOSTA requirements, "Release 2", ask for 30
# fixed-seed mismatch runs for offset in CI and more through make mc; the
# issue "Corners, temperature and mismatch", part "Mismatch", sets them at
# typical, 27 C, 3.3 V, on the schematic netlist.
#
# Each run draws the kit's mismatch from one seed (`setseed N` then `reset` in
# benches/mismatch.spice), so a seed names one draw: the same seed gives the
# same figures bit for bit, in any worker and in any order (tests/mc.test).
# The list never shrinks: a seed whose run is missing, duplicated or failed
# fails the summary (kosta::mc::summary), it is not dropped from the count.

namespace eval kosta::mismatch {
    # How many listed seeds there are; kosta::mc::listed_seeds holds the list
    # against it, so a seed lost from the list is an error, not a shorter run.
    variable count 30
    # The listed seeds: distinct positive integers. They are 1 to 30, so that
    # `make mc N=30 SEED=1` repeats the listed run.
    variable seeds {
        1  2  3  4  5  6  7  8  9 10
       11 12 13 14 15 16 17 18 19 20
       21 22 23 24 25 26 27 28 29 30
    }
    # Typical with mismatch. The resistor and capacitor mismatch sections are
    # loaded too, so a run is the kit's whole typical-with-mismatch corner;
    # they draw only Rz and Cc, which carry no DC current and so do not move
    # the offset or the CMRR at 1 Hz. (Measured on a lone rppd w=1u l=20u over
    # 200 seeds: res_typ_mismatch gave a mean 0.16 % above res_typ, sigma
    # 0.42 %: the kit's draw is not centred, which these figures do not see.)
    # The supply is kosta::conditions::supply (3.3 V), the common mode vcm.
    variable corner {mos mos_tt_mismatch res res_typ_mismatch cap cap_typ_mismatch temp 27}
}
