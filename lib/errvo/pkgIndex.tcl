apply {{dir} {
    foreach {name file} {
        errvo::bench bench.tcl
        errvo::complex complex.tcl
        errvo::config config.tcl
        errvo::coverage coverage.tcl
        errvo::fault fault.tcl
        errvo::leeson leeson.tcl
        errvo::loop loop.tcl
        errvo::netlist netlist.tcl
        errvo::ngspice ngspice.tcl
        errvo::ninestep ninestep.tcl
        errvo::openloop openloop.tcl
        errvo::rows rows.tcl
        errvo::sparam sparam.tcl
        errvo::startup startup.tcl
        errvo::sweep sweep.tcl
        errvo::testbench testbench.tcl
        errvo::tune tune.tcl
        errvo::twoport twoport.tcl
        errvo::wave wave.tcl
        errvo::wrdata wrdata.tcl
    } {
        package ifneeded $name 0.1 [list source [file join $dir $file]]
    }
}} $dir
