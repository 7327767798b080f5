# Jarcap model bench

source [file join [file dirname [info script]] model_lib.tcl]
source [file join [file dirname [info script]] .. tools linearity.tcl]

model::main {
    set folder [model::run_setting SIGNOFF_DIR]

    # Measure the blocks at this corner and seed
    set params [model::measure $folder]

    # Run the model over all codes
    # Vres is a constant offset, which cancels in end-point INL and DNL, so it is left at zero here.
    set params_path [file join $folder model_params.txt]
    model::write_params $params_path $params 0.0
    model::say "model over 256 codes"
    set record [model::sweep $folder $params_path [dict get $params vrefp] [dict get $params vrefn]]

    # Report linearity, gain and offset
    if {[catch {linearity::analyse [linearity::read $record] $model::vrefp $model::vrefn} figures]} {
        error "linearity of $record: $figures"
    }
    model::say "worst DNL at code [dict get $figures dnl_code], worst INL at code [dict get $figures inl_code]"
    foreach name {dnl_lsb inl_lsb gain_error_pct offset_mv} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}
