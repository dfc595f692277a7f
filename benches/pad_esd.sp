Pad capacitance at 800 MHz

.param vpad=1.26
.csparam vddqv={vddq}

* supplies
vq vddq 0 {vddq}
vs vss 0 0

* pad held at its bias, 1 V ac
vp pad 0 dc {vpad} ac 1
xdut pad vddq vss pad_esd

.control
set num_threads=1
let nfail = 0

* measure at VREF, then at both ends of the POD swing
foreach point 1 2 3
  if $point = 1
    alterparam vpad=1.26
  end
  if $point = 2
    alterparam vpad=0.79
  end
  if $point = 3
    alterparam vpad=$&vddqv
  end
  reset
  ac lin 1 800meg 800meg
  let ypad = -i(vp)/v(pad)
  let cpad = imag(ypad)/(2*pi*800e6)*1e15
  let gpad = real(ypad)*1e6
  if length(cpad) ne 1 or cpad < 10 or cpad > 1000
    let nfail = nfail + 1
    echo "missing: capacitance at point $point"
  else
    if $point = 1
      echo "cpad_fF = $&cpad"
      echo "gpad_uS = $&gpad"
    end
    if $point = 2
      echo "cpad_low_fF = $&cpad"
    end
    if $point = 3
      echo "cpad_vddq_fF = $&cpad"
    end
  end
end

echo "failures = $&nfail"
if nfail > 0
  quit 1
end
.endc
.end
