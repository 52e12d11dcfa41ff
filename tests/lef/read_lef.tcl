set db [ord::get_db]
read_lef $::env(TECH_LEF)
if {[$db getTech] eq "NULL" || [llength [[$db getTech] getLayers]] == 0} {
    error "no layers read from $::env(TECH_LEF)"
}

# MACRO LEFS
foreach file [split [string trim $::env(LEF_FILES)] "\n"] {
    set before [$db getLibs]
    if {[catch {read_lef $file} message]} {
        puts "REFUSED $file: $message"
        continue
    }
    set added {}
    foreach lib [$db getLibs] {
        if {[lsearch -exact $before $lib] < 0} {
            lappend added $lib
        }
    }
    if {[llength $added] != 1} {
        puts "REFUSED $file: [llength $added] libraries created"
        continue
    }
    set names {}
    foreach master [[lindex $added 0] getMasters] {
        lappend names [$master getName]
    }
    if {[llength $names] == 0} {
        puts "REFUSED $file: no macro read"
        continue
    }
    puts "READ $file: [llength $names] macros ([join $names {, }])"
}
puts DONE
