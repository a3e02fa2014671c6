# A test input written for this project's parameter checks (not a
# variant to build): a pin on M5 that gives w and l but no nf.

kosta::variant bad_pin_key_missing {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
    current_budget 700e-6
    pins           {M5 {w 60 l 1.2}}
}
