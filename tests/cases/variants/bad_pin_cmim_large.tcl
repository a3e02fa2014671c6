# A test input written for this project's parameter checks (not a
# variant to build): a pin on Cc (cap_cmim) 31 um wide, over the kit generator's largest width.

kosta::variant bad_pin_cmim_large {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
    current_budget 700e-6
    pins           {Cc {w 31 l 16}}
}
