.control
save row sum xrow.plate
tran 0.2n 300n

* charge out of the summing node from 1 ns before each row rise to the sampling instant
let half = supply/2
* from the first point, so that the readings keep their digits
let charge = hold_capacitance*(v(sum) - v(sum)[0])
let one_plate = -1
let zero_plate = 1
let period = 0
while period lt 3
  let rise = -1
  let rise_count = period + 1
  meas tran rise when v(row)=$&half rise=$&rise_count
  let start = rise - 1n
  let sample = 98n + 100n*period
  if rise gt 100n*period & rise lt sample
    meas tran charge_start find charge at=$&start
    meas tran charge_sample find charge at=$&sample
    meas tran plate_sample find v(xrow.plate) at=$&sample
    let delivered_fc = (charge_sample - charge_start)*1e15
    if period eq 1
      let one_fc = delivered_fc
      let one_plate = plate_sample
    end
    if period eq 2
      let zero_fc = delivered_fc
      let zero_plate = plate_sample
    end
  end
  let period = period + 1
end

* a cell that took its value drives its plate to the row level or leaves it low
if one_plate gt 0.5
  echo "row_charge_one_fc = $&one_fc"
end

* against a kit unit at the reference level, the unit's value read after the run
let unit_reference_fc = @c.xunit_reference.c1[capacitance]*reference_level*1e15
if one_plate gt 0.5 & unit_reference_fc gt 1
  let row_charge_ratio = one_fc/unit_reference_fc
  echo "row_charge_ratio = $&row_charge_ratio"
end
if zero_plate lt 0.1
  echo "row_charge_zero_fc = $&zero_fc"
end
.endc
