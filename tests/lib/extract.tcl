# signoff extract into a folder of the test's own, because by default it writes build/extracted,
# which tests in other files read at the same time, and empties a log folder named after the first
# cell (build/signoff/deepfooter.extract.modesel4 for two of them)

proc extract_cells {folder cells} {
    file delete -force $folder
    if {[catch {exec signoff extract -j 1 --to $folder/extracted --out $folder/signoff \
            signoff/deepfooter.toml {*}$cells 2>@1} message]} {
        error "signoff extract failed: $message"
    }
    foreach cell $cells {
        if {![file isfile $folder/extracted/$cell.spice]} {
            error "signoff extract wrote no $folder/extracted/$cell.spice"
        }
    }
    return $folder/extracted
}
