# A test input written for this project's parameter checks (not a
# variant to build): load_c just under the low end of its range (0.499 pF).

kosta::variant bad_load_c_low {
    use            "test input: a buffer whose parameters are checked"
    load_c         0.499e-12
    cc             0.39e-12
    current_budget 700e-6
}
