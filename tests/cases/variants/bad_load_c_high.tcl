# A test input written for this project's parameter checks (not a
# variant to build): load_c just over the high end of its range (10.01 pF).

kosta::variant bad_load_c_high {
    use            "test input: a buffer whose parameters are checked"
    load_c         10.01e-12
    cc             0.39e-12
    current_budget 700e-6
}
