# KIT SET-UP
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}
# The kit's rc builds its model paths from PDK, which may name another kit here.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# PROJECT SYMBOLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
