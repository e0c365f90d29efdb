* reads: vshift (out less inn, dc), out, and the ac source on inp
* Each analysis opens a plot of its own, so the readings pass between them as shell variables.
set gain_low_db = -1
set gain_high_db = -1
foreach level 0.32 0.8
  let shift = $level - 0.3
  alter vshift dc = shift
  op
  let out_level = v(out)
  set out_level = "$&out_level"
  ac dec 10 1 1k
  let gain = db(v(out))
  let gain_10 = -1000
  let gain_100 = 1000
  meas ac gain_10 find gain at=10
  meas ac gain_100 find gain at=100

  * a reading 20 mV off its level, or one that moves from 10 to 100 Hz, is not the flat dc gain
  if abs($out_level - $level) lt 0.02
    if abs(gain_10 - gain_100) lt 0.1
      if $level lt 0.5
        set gain_low_db = "$&gain_10"
      else
        set gain_high_db = "$&gain_10"
      end
    end
  end
end
if $gain_low_db gt 0
  echo "gain_low_db = $gain_low_db"
end
if $gain_high_db gt 0
  echo "gain_high_db = $gain_high_db"
end
