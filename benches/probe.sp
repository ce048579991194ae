probe
xf a 0 b 0 0 tisal_feedback
vb b 0 1
va a 0 0
.control
op
print i(va)
let r = 1/i(va)
echo "r_ohm = $&r"
.endc
.end
