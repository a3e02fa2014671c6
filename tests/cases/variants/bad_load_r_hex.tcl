# A test input written for this project's parameter checks (not a
# variant to build): load_r in Tcl's hex form (0x2000), a number to Tcl but not to ngspice.

kosta::variant bad_load_r_hex {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    load_r         0x2000
    cc             0.39e-12
    current_budget 700e-6
}
