# ============================================================================
# railed_test.tcl    a railed hold operating point gives no margin
# ============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# Patched copy
# ----------------------------------------------------------------------------
set copy [file join $root build tests railed_copy]
file delete -force $copy
file mkdir $copy
foreach part {benches scripts} {
    file copy [file join $root $part] [file join $copy $part]
}
exec patch -p1 -d $copy -i [file join $root tests cases railed_hold.patch]

# ----------------------------------------------------------------------------
# Stability bench on the copy
# ----------------------------------------------------------------------------
set folder [signoff_folder railed]
set env(SIGNOFF_NETLIST) [file join $root circuits leaves.spice]
set status [catch {exec tclsh [file join $copy scripts stability.tcl] 2>@1} text]
truth "railed bench ends cleanly" [expr {$status == 0}] $text
set values [figures $text]
truth "no differential margin" [expr {![dict exists $values dm_margin_deg]}] "printed dm_margin_deg"
truth "no common-mode margin" [expr {![dict exists $values cm_margin_deg]}] "printed cm_margin_deg"
truth "railing is named" [string match "*operating point railed*" $text] "no railed message"

# ----------------------------------------------------------------------------
# Headroom bench on the copy
# ----------------------------------------------------------------------------
# The outputs cannot reach the levels that the split forces, so no margin
# is given.
set folder [signoff_folder railed_headroom]
set status [catch {exec tclsh [file join $copy scripts headroom.tcl] 2>@1} text]
truth "railed headroom bench ends cleanly" [expr {$status == 0}] $text
truth "no headroom margin" [expr {![dict exists [figures $text] margin_mv]}] "printed margin_mv"
truth "forced levels are named" [string match "*away from their forced levels*" $text] $text

summary railed
