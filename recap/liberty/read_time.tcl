set path $::env(RECAP_LIBERTY)
set start [clock microseconds]
read_liberty $path
set stop [clock microseconds]
puts "read_liberty [expr {$stop - $start}] us"
