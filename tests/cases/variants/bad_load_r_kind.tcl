# A test input written for this project's parameter checks (not a
# variant to build): load_r given as a word (nine), neither a number nor none.

kosta::variant bad_load_r_kind {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    load_r         nine
    cc             0.39e-12
    current_budget 700e-6
}
