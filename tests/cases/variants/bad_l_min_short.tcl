# A test input written for this project's parameter checks (not a
# variant to build): the L parameter (l_min) at 0.01 um, far under the hv models' valid L range.

kosta::variant bad_l_min_short {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
    current_budget 700e-6
    l_min          0.01
}
