# A test input written for this project's parameter checks (not a
# variant to build): cc just over the largest square cap_cmim the kit's generator draws (1.36 pF).

kosta::variant bad_cc_high {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             1.36e-12
    current_budget 700e-6
}
