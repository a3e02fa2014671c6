# A test input written for this project's parameter checks (not a
# variant to build): a pin on M10, a device the two-stage topology does not have.

kosta::variant bad_pin_device {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
    current_budget 700e-6
    pins           {M10 {w 10 l 1 nf 1}}
}
