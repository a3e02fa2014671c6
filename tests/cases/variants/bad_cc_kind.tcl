# A test input written for this project's parameter checks (not a
# variant to build): cc given as a word (abc), not a number.

kosta::variant bad_cc_kind {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             abc
    current_budget 700e-6
}
