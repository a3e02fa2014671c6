# A test input written for this project's parameter checks (not a
# variant to build): pins given as one word, not a list of devices and sizes.

kosta::variant bad_pins_kind {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
    current_budget 700e-6
    pins           M5
}
