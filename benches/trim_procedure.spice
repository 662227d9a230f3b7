* Trim procedure

* The deck sets the code through the parameter trimcode, feeds its input with an ac 1 source and names its output node out.

.control
* step the code with a 5.5 GHz tone
let trim_levels = vector(8)
foreach code 0 1 2 3 4 5 6 7
  alterparam trimcode = $code
  reset
  ac lin 1 5.5g 5.5g
  let trim_levels[$code] = mag(v(out))
  destroy
end

* keep the code with the lowest response
let trim_code = 0
let trim_index = 1
while trim_index < 8
  if trim_levels[trim_index] < trim_levels[trim_code]
    let trim_code = trim_index
  end
  let trim_index = trim_index + 1
end
echo "trim_code = $&trim_code"
alterparam trimcode = $&trim_code
reset
.endc
