* LARGER OF TWO
* Included inside a deck's .control block. Reads larger_first and larger_second, two
* figures of the same sign convention, and leaves larger_value, the one with the larger
* magnitude, sign kept. A missing figure fails.
let larger_count = 0
let larger_count = length(larger_first) + length(larger_second)
if larger_count <> 2
  echo "Error: larger needs larger_first and larger_second, one value each"
  quit 1
end
let larger_value = larger_first
if abs(larger_second) > abs(larger_first)
  let larger_value = larger_second
end
