*ng_script
* The caller leaves loop_gain, the complex loop gain T, in an AC plot swept upward from a
* frequency where T is real and positive, and gives the sweep enough decades to see |T| fall
* through unity.

let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let loop_frequency = real(frequency)
let loop_points = length(loop_db)
if loop_db[0] <= 0
  echo "Error: the loop gain is under unity at the lowest frequency"
  quit 1
end
if abs(loop_phase[0]) > 30
  echo "Error: the loop gain is not positive at the lowest frequency"
  quit 1
end

* first fall through unity
let loop_k = 1
let loop_cross = 0
while loop_k < loop_points
  if loop_db[loop_k] <= 0
    let loop_cross = loop_k
    break
  end
  let loop_k = loop_k + 1
end
if loop_cross = 0
  echo "Error: the loop gain never falls to unity within the sweep"
  quit 1
end

* interpolate in log frequency between the two points about the crossing
let loop_before = loop_cross - 1
let loop_part = loop_db[loop_before]/(loop_db[loop_before] - loop_db[loop_cross])
let unity_mhz = 1e-6*exp(ln(loop_frequency[loop_before]) + loop_part*(ln(loop_frequency[loop_cross]) - ln(loop_frequency[loop_before])))
let margin_deg = 180 + loop_phase[loop_before] + loop_part*(loop_phase[loop_cross] - loop_phase[loop_before])
let dc_gain_db = loop_db[0]
print dc_gain_db
print unity_mhz
print margin_deg
