namespace eval kosta::spec {}
