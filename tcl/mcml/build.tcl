# Cell build inside batch Magic: layout, .mag, GDS and LEF

namespace eval mcml {}

proc mcml::build {cell build} {
    variable root
    source [file join $root cells $cell.tcl]

    foreach folder {mag gds lef} {
        file mkdir [file join $build $folder]
    }
    set here [pwd]
    cd [file join $build mag]

    drc off
    load $cell -silent
    ${cell}::layout
    property LEFclass CORE
    property LEFsite mcml_site
    property LEFsymmetry "X Y"
    select top cell
    writeall force

    gds write [file join $build gds $cell.gds]
    lef write [file join $build lef $cell.lef] -pinonly
    cd $here
}
