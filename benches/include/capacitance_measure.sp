* reads: the ac currents of vsum and vunit_sum at one frequency, with 1 V across each capacitor
let omega = 2*pi*real(frequency)
let feedback_capacitance_ff = abs(imag(i(vsum)))/omega*1e15
let unit_capacitance_ff = abs(imag(i(vunit_sum)))/omega*1e15
if feedback_capacitance_ff gt 1
  echo "feedback_capacitance_ff = $&feedback_capacitance_ff"
end
if unit_capacitance_ff gt 0.1
  let feedback_to_units = feedback_capacitance_ff/(20*unit_capacitance_ff)
  echo "unit_capacitance_ff = $&unit_capacitance_ff"
  echo "feedback_to_units = $&feedback_to_units"
end
