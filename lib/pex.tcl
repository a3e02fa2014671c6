namespace eval kosta::pex {}
