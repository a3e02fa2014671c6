# A test input written for this project's parameter checks (not a
# variant to build): a pin whose finger width w/nf, 1.1/4 = 0.275 um, is under the hv models' smallest W.

kosta::variant bad_pin_finger_narrow {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
    current_budget 700e-6
    pins           {M5 {w 1.1 l 1.2 nf 4}}
}
