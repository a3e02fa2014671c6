# A test input written for this project's parameter checks (not a
# variant to build): current_budget just over the high end of its range (1.51 mA).

kosta::variant bad_current_budget_high {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
    current_budget 1.51e-3
}
