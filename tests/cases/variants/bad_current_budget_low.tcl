# A test input written for this project's parameter checks (not a
# variant to build): current_budget just under the low end of its range (99 uA).

kosta::variant bad_current_budget_low {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
    current_budget 99e-6
}
