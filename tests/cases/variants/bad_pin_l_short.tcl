# A test input written for this project's parameter checks (not a
# variant to build): a pin whose length, 0.01 um, is far under the hv models' valid L range.

kosta::variant bad_pin_l_short {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
    current_budget 700e-6
    pins           {M5 {w 60 l 0.01 nf 4}}
}
