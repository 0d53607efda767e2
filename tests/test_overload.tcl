# Recovery figures from overload.tcl

set overload_cases [file join $cases overload]

# Copy a stored case into a folder
proc stored {name dir} {
    global overload_cases
    foreach file {overload.dat meta.txt} {
        file copy -force [file join $overload_cases $name $file] [file join $dir $file]
    }
    return overload.dat
}

# Copy the recovering case and add a line to its meta.txt, which overrides
# the stored value
proc stored_with {dir line} {
    stored recovers $dir
    set channel [open [file join $dir meta.txt] a]
    puts $channel $line
    close $channel
}

# Check the known answers of a burst that recovers
set dir [folder overload-recovers]
stored recovers $dir
set result [post overload $dir]
near "overload: tone 150 mVpp before the burst" $result vout_pp_mv 150.0 0.6
near "overload: 1000 mVpp during the burst" $result burst_pp_mv 1000.0 0.1
# The tone's answer holds to the quarter-period spacing of the fits
near "overload: tone within 1% after 3.36 us" $result recovery_us 3.365 0.25
near "overload: VDDI excursion -30 mV" $result vddi_excursion_mv -30.0 0.01
near "overload: CM excursion +40 mV" $result cm_excursion_mv 40.0 0.01
near "overload: VDDI within 1 mV after 3.04 us" $result vddi_recovery_us 3.037 0.03

# Refuse a tone that never comes back
set dir [folder overload-stuck]
stored stuck $dir
set result [post overload $dir]
refused "overload: tone 3% high to the end" $result recovery_us
near "overload: rail figures of the stuck case" $result vddi_recovery_us 3.037 0.03 -partial

# Refuse a burst of a fractional number of periods
set dir [folder overload-fraction]
stored_with $dir "tend 6.5e-6"
refused "overload: burst of 2.5 periods" [post overload $dir]

# Refuse a record too short for the reference periods
set dir [folder overload-early]
stored_with $dir "tburst 3e-6"
refused "overload: burst before four periods of tone" [post overload $dir]

proc good {dir} {
    stored recovers $dir
}
input_faults overload good
