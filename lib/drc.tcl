namespace eval kosta::drc {}
