*ng_script
* point of the least value

* a vector that is missing makes an if take its else branch, so the input is good only when
* both tests say so
let least_read = 0
if length(least_values) = length(least_points)
  if length(least_values) > 0
    let least_read = 1
  end
end
if least_read = 0
  echo "Error: least_values and least_points are missing, empty or of different lengths"
  quit 1
end
let least_index = 0
let least_k = 1
while least_k < length(least_values)
  if least_values[least_k] < least_values[least_index]
    let least_index = least_k
  end
  let least_k = least_k + 1
end
let least_point = least_points[least_index]
let least_value = least_values[least_index]
