# A test input written for this project's parameter checks (not a
# variant to build): load_r just under the low end of its range (999 Ohm).

kosta::variant bad_load_r_low {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    load_r         999
    cc             0.39e-12
    current_budget 700e-6
}
