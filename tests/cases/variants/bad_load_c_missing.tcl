# A test input written for this project's parameter checks (not a
# variant to build): no load_c, a parameter without a default.

kosta::variant bad_load_c_missing {
    use            "test input: a buffer whose parameters are checked"
    cc             0.39e-12
    current_budget 700e-6
}
