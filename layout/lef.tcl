# Run with CELL, GDS_FILE and LEF_FILE set, and PORTS as name:class:use words (col:input:analog).
gds read $env(GDS_FILE)
load $env(CELL)
select top cell

# PORTS
# Every label on metal in the top cell becomes a port.
port makeall
set names {}
for {set index [port first]} {$index != -1} {set index [port $index next]} {
    lappend names [port $index name]
}
foreach word $env(PORTS) {
    lassign [split $word :] name class use
    if {[lsearch -exact $names $name] < 0} {
        puts stderr "lef: $env(CELL) has no port $name, only $names"
        exit 1
    }
    port $name class $class
    port $name use $use
}
foreach name $names {
    if {[lsearch -glob $env(PORTS) "$name:*"] < 0} {
        puts stderr "lef: port $name of $env(CELL) has no class and use"
        exit 1
    }
}

lef write $env(LEF_FILE)
quit -noprompt
