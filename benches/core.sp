volbias core operating point at the reset code, and its cascode bias over the supply
.include benches/fixture.spice

vdd vdd 0 {vdd}
.csparam supply = {vdd}

.control
echo "supply iout1 kickb rtop m1d m2d vcn" > core.txt
foreach level 1.1 1.3 0
  if $level > 0
    alter vdd = $level
  else
    alter vdd = supply
  end
  op
  let point = v(vdd)
  let iout1 = -i(vout1)
  let kickb = v(xdut.xstartup.kickb)
  let rtop = v(xdut.xcore.rtop)
  let m1d = v(xdut.xcore.m1d)
  let m2d = v(xdut.xcore.m2d)
  let vcn = v(xdut.xcore.vcn)
  echo "$&point $&iout1 $&kickb $&rtop $&m1d $&m2d $&vcn" >> core.txt
end
.endc
.end
