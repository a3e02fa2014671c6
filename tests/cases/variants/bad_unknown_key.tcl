# A test input written for this project's parameter checks (not a
# variant to build): a key the generator does not know (load_cap beside load_c).

kosta::variant bad_unknown_key {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    load_cap       2e-12
    cc             0.39e-12
    current_budget 700e-6
}
