# Views written from the frame numbers

namespace eval mcml {}

proc mcml::write_site_lef {path} {
    set channel [open $path w]
    puts $channel "VERSION 5.7 ;"
    puts $channel "BUSBITCHARS \"\[\]\" ;"
    puts $channel "DIVIDERCHAR \"/\" ;"
    puts $channel ""
    puts $channel "SITE mcml_site"
    puts $channel "  CLASS CORE ;"
    puts $channel "  SYMMETRY Y ;"
    puts $channel [format "  SIZE %.2f BY %.2f ;" [frame site_width] [frame height]]
    puts $channel "END mcml_site"
    puts $channel ""
    puts $channel "END LIBRARY"
    close $channel
}
