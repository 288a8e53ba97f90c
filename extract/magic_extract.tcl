# Magic 8.3 batch extraction of one kit standard cell: layout in, C-only SPICE netlist out.
#
# Inputs (environment):
#   YOCIN_CELL    cell name, e.g. sky130_fd_sc_hd__nand2_1
#   YOCIN_MAGDIR  folder holding <cell>.mag, e.g. $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag
#   YOCIN_OUT     netlist to write
# Run from an empty scratch folder; the .ext file is written there, never beside the kit layout:
#   cd build/extract/<cell> && YOCIN_CELL=... YOCIN_MAGDIR=... YOCIN_OUT=<cell>.spice \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     <repo>/extract/magic_extract.tcl
# Parasitics: capacitance only (no R), every coupling capacitor kept (cthresh 0), the style of
# signoff's parasitics = "c".

foreach var {YOCIN_CELL YOCIN_MAGDIR YOCIN_OUT} {
    if {![info exists env($var)]} {
        puts stderr "magic_extract: $var is not set"
        exit 2
    }
}
set cell $env(YOCIN_CELL)
set mag [file join $env(YOCIN_MAGDIR) $cell.mag]
if {![file readable $mag]} {
    puts stderr "magic_extract: no layout $mag for cell $cell"
    exit 2
}
set run [pwd]

# Without this, Magic writes <cell>.ext next to the .mag, inside the kit.
extract path $run
load $mag
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $run -o $env(YOCIN_OUT)
quit -noprompt
