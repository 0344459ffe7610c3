# cold_limit is a constant only when the SYNTHESIS branch is taken
set result [tee -q -s result.string eval -show cold_limit]
if { ![regexp {cold_limit = 16'([01]{16})\.} $result -> bits] } {
  error "cold_limit does not evaluate to a constant: $result"
}
puts "cold_limit = [expr 0b$bits] in the SYNTHESIS branch"
