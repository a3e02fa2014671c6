# A test input written for this project's parameter checks (not a
# variant to build): an empty use.

kosta::variant bad_use_empty {
    use            ""
    load_c         1e-12
    cc             0.39e-12
    current_budget 700e-6
}
