# A test input written for this project's parameter checks (not a
# variant to build): the file is cut in the middle of the variant's braces,
# so it cannot be read as Tcl.

kosta::variant bad_unbalanced_braces {
    use            "test input: a buffer whose parameters are checked"
    load_c         1e-12
    cc             0.39e-12
