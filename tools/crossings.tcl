# ----------------------------------------------------------------------------
# crossings.tcl       Writes the crossing corners' sign-off configuration
# ----------------------------------------------------------------------------

# name            process vdd  temp passives
set crossings {
    fast_cold       ff  1.32  -40  bcs
    fast_hot_low    ff  1.08   85  bcs
    fast_wcs_cold   ff  1.32  -40  wcs
    slow_high_cold  ss  1.32  -40  wcs
}

puts "include = \"signoff/ormeta.toml\""
puts "name    = \"crossings\""
foreach {name process vdd temp passives} $crossings {
    puts ""
    puts "\[\[corner\]\]"
    puts "name    = \"$name\""
    puts "process = \"$process\""
    puts "vdd     = $vdd"
    puts "temp    = $temp"
    puts "res     = \"$passives\""
    puts "cap     = \"$passives\""
    puts "hbt     = \"$passives\""
    puts "params  = { dvdd = $vdd }"
}
