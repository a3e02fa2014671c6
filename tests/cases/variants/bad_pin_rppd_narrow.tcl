# A test input written for this project's parameter checks (not a
# variant to build): a pin on Rz (rppd) 0.4 um wide, under the kit generator's smallest width.

kosta::variant bad_pin_rppd_narrow {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
    current_budget 700e-6
    pins           {Rz {w 0.4 l 20}}
}
