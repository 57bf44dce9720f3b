# Connect the supplies of dont_touch lullclock instances

# Release the kept instances, since global_connect skips a dont_touch instance (ODB-0383)
set kept {}
foreach instance [[ord::get_db_block] getInsts] {
    if {[string match lullclock__* [[$instance getMaster] getName]] && [$instance isDoNotTouch]} {
        $instance setDoNotTouch 0
        lappend kept $instance
    }
}

# Apply the platform's global connections again, then keep the instances again
global_connect
foreach instance $kept {
    $instance setDoNotTouch 1
}

# Stop on a lullclock supply pin without a net
foreach instance [[ord::get_db_block] getInsts] {
    if {![string match lullclock__* [[$instance getMaster] getName]]} {
        continue
    }
    foreach pin [$instance getITerms] {
        set terminal [$pin getMTerm]
        if {[$terminal getSigType] in {POWER GROUND} && [$pin getNet] eq "NULL"} {
            error "connect_lullclock: [$instance getName] pin [$terminal getName] has no supply net"
        }
    }
}
puts "connect_lullclock: supplies of [llength $kept] kept instances connected"
