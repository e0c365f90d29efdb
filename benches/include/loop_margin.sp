.control
* voltage and current injection at the break, combined into the loop gain after Middlebrook
* each pattern and output level, the lowest margin printed
let pm_min = 1000
let fc_at_min = 0
foreach weight 1 0
  if $weight = 1
    alter vbl dc = supply
    alter vblb dc = 0
  else
    alter vbl dc = 0
    alter vblb dc = supply
  end
  let index = 0
  while index lt output_levels
    let level = level_first + index*level_step
    if shift_output = 1
      let shift = level - common_mode
      alter vshift dc = shift
    end
    alter vinj acmag = 1
    alter iinj acmag = 0
    ac dec 20 100k 3g
    let tv = -v(amp_out)/v(amp_load)
    set vplot = $curplot
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 20 100k 3g
    let iab = -i(vinj)
    let ti = (1 - iab)/iab
    let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)

    * bode data, one line a frequency
    let point = 0
    while point lt length(loop_db)
      let point_hz = real(frequency[point])
      let point_db = loop_db[point]
      let point_deg = loop_deg[point]
      echo "loop_point weight $weight level $&level hz $&point_hz db $&point_db deg $&point_deg"
      let point = point + 1
    end

    * a failed measure keeps its old value, so each one starts from zero
    let fc = 0
    meas ac fc when loop_db = 0 fall = 1
    if fc gt 0
      meas ac phase_at_fc find loop_deg at = fc
      let pm = 180 + phase_at_fc
      echo "weight $weight level $&level: crossover $&fc Hz, margin $&pm deg"
      if pm lt pm_min
        let pm_min = pm
        let fc_at_min = fc
      end
    else
      echo "weight $weight level $&level: no crossover"
      let pm_min = -1000
    end
    let index = index + 1
  end
end
if pm_min gt -1000
  let crossover_mhz = fc_at_min/1e6
  echo "phase_margin_deg = $&pm_min"
  echo "crossover_mhz = $&crossover_mhz"
end
.endc
