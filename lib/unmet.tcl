namespace eval kosta::unmet {}
