namespace eval kosta::layout {}
