# A test input written for this project's parameter checks (not a
# variant to build): a pin with no gate finger (M5 nf 0).

kosta::variant bad_pin_nf_zero {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
    current_budget 700e-6
    pins           {M5 {w 60 l 1.2 nf 0}}
}
