namespace eval kosta::lvs {}
