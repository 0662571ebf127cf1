set core ccii_core_minus
source [file join [file dirname [info script]] ccii_core.tcl]
