# tests/cases/layout_figures

Inputs of `tests/layout_figures.test`, copied from the build folder of a
`make all` run of each design with the matched layout of issue 14 (the
commit that brought it): `<design>.magic.log` is the layout stage's Magic
log (build/<design>/layout/magic.log), `<design>.conly.spice` the
capacitance-only extraction (build/<design>/pex/conly/<design>.conly.spice,
with a three-line header added; in the logs the script's absolute path is
written as layout/two_stage.tcl). The logs end in `.log`, which .gitignore
hides; they are added by force.
