# Keep lullclock inverters and buffers through placement and repair

# Set every lullclock inverter, buffer and clock buffer dont_touch, since timing-driven global
# placement removes buffers. Leave the flip-flops free, since CTS moves their clock pins and
# stops on a dont_touch instance (ODB-0370).
set kept [dict create]
set found [dict create]
foreach instance [[ord::get_db_block] getInsts] {
    set master [[$instance getMaster] getName]
    if {![string match lullclock__* $master]} {
        continue
    }
    dict incr found $master
    if {[regexp {^lullclock__(inv|buf|clkbuf)_[0-9]+$} $master]} {
        $instance setDoNotTouch 1
        dict incr kept $master
    }
}

# Stop on a loaded lullclock master without an instance
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        set name [$master getName]
        if {[string match lullclock__* $name] && ![dict exists $found $name]} {
            error "keep_lullclock: $name has no instance before floorplan"
        }
    }
}
if {[dict size $kept] == 0} {
    error "keep_lullclock: the block has no lullclock inverter or buffer"
}

# Report the kept instances
dict for {master count} $kept {
    puts "keep_lullclock: $master $count instances set dont_touch"
}
