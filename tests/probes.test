source [file join $::projectRoot scripts probes.tcl]

# A project tree of one block, one bench and a configuration, in a test folder
proc probes_tree {folder bench} {
    file mkdir [file join $folder circuits] [file join $folder signoff] [file join $folder benches model] [file join $folder build merged]
    set files [dict create \
        circuits/babtrack.spice "xbias en ib vss bias_cell\nxdecap vss avdd vss vss sg13_hv_nmos w=10u l=10u m=230 \$ of gate\n" \
        circuits/bias_cell.spice ".subckt bias_cell en ib vss\nxoa ib vbn vss vss sg13_hv_nmos w=4u l=2u ng=1\n.ends bias_cell\n" \
        build/merged/bias_cell.spice ".subckt bias_cell en ib vss\nxoa ib vbn vss vss sg13_hv_nmos w=4e-06 l=2e-06 ng=1 pre_layout=0\nC1 ib vss 1e-15\n.ends\n" \
        signoff/babtrack.toml "\[\[cell\]\]\nname = \"bias_cell\"\nlayout = \"build/layout/bias_cell.gds\"\nextracted = \"build/merged/bias_cell.spice\"\n\n\[spice\]\noptions = \"\"\n" \
        benches/guard.sp $bench]
    dict for {path text} $files {
        set handle [open [file join $folder $path] w]
        puts -nonewline $handle $text
        close $handle
    }
}

test probes-1 {a probe gives its block, device and model, at any depth} -body {
    probes::find "meas tran i find @n.xdut.xbias.xoa.nsg13_hv_nmos\[ids\] at=1u\nlet a = @n.xamp.xmop1.nsg13_hv_pmos\[ids\]"
} -result {{xbias xoa sg13_hv_nmos} {xamp xmop1 sg13_hv_pmos}}

test probes-2 {a drawn block's probes are read in its own extraction, the others in the schematic} -body {
    probes::netlists "\[\[cell\]\]\nname = \"bias_cell\"\nextracted = \"build/merged/bias_cell.spice\"\n\[\[cell\]\]\nname = \"current_sampler\"\nlayout = \"x.gds\"\n" {bias_cell current_sampler}
} -result {bias_cell build/merged/bias_cell.spice current_sampler circuits/current_sampler.spice}

test probes-3 {a probe of a device that the extraction holds passes} -setup {
    set folder [makeDirectory probes_case]
    probes_tree $folder ".save @n.xdut.xbias.xoa.nsg13_hv_nmos\[ids\]\n"
} -body {
    probes::check $folder
} -cleanup {
    removeDirectory probes_case
} -result {}

test probes-4 {a probe of a device that the extraction lacks, or of the wrong kind, is reported} -setup {
    set folder [makeDirectory probes_case]
    probes_tree $folder ".save @n.xdut.xbias.xoc.nsg13_hv_nmos\[ids\] @n.xdut.xbias.xoa.nsg13_hv_pmos\[ids\]\n"
} -body {
    probes::check $folder
} -cleanup {
    removeDirectory probes_case
} -result {{guard.sp: xoc is not in build/merged/bias_cell.spice} {guard.sp: xoa is a sg13_hv_nmos in build/merged/bias_cell.spice, not a sg13_hv_pmos}}

test probes-5 {a missing extraction fails} -setup {
    set folder [makeDirectory probes_case]
    probes_tree $folder ".save @n.xdut.xbias.xoa.nsg13_hv_nmos\[ids\]\n"
    file delete [file join $folder build merged bias_cell.spice]
} -body {
    probes::check $folder
} -cleanup {
    removeDirectory probes_case
} -returnCodes error -match glob -result {probes: cannot read *bias_cell.spice}

test probes-6 {every device probe of the benches resolves in the netlists that the sign-off simulates} -body {
    probes::check $::projectRoot
} -result {}
