model sampling: column signal against the difference that CIN carries onto C1, clock off

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/interface.spice
.model counter d_cosim simulation="$ROOT/build/rtl/counter_cosim.so" delay=50p

.csparam t_held_v={t_hold+50n}

* The column switch lets CIN lag the column while the photodiode keeps integrating, so the difference on C1
* is read at CIN itself, from AZ falling to 50 ns after COL_EN has fallen, with the switch's charge in it.
* The levels span the model's whole sweep, so the model never extends the table. The lowest is a photocurrent
* that lifts the photodiode after its reset, which gives -141 mV at tt and -21 mV at ff_hot, where the
* junctions' leakage alone gives about 80 mV. It stands in parentheses because compose reads 500 -150 as one
* difference. The photodiode's junction compresses the top of the range, so a last level asks for 1200 mV
* to reach past full scale at every corner.
.control
set num_threads=1
compose levels values 500 (-150) 40 150 260 370 480 590 700 810 920 1060 1200
let scale = 1
let index = 0
while index < length(levels)
  setplot const
  let current = levels[index] * iph_per_mv * scale
  alterparam iph_a = $&current
  reset
  save v(col) v(xcol.cin)
  tran 2n $&t_held_v 0 20n
  meas tran col_sampled find v(col) at=$&t_sample_v
  meas tran col_held find v(col) at=$&t_hold_v
  meas tran cin_sampled find v(xcol.cin) at=$&t_sample_v
  meas tran cin_held find v(xcol.cin) at=$&t_held_v
  let column = 1000 * (col_held - col_sampled)
  let sampled = 1000 * (cin_held - cin_sampled)
  set column_text = "$&column"
  set sampled_text = "$&sampled"
  destroy all
  setplot const

  * The first run at 500 mV scales the photocurrent, so the levels span the range at every corner.
  if index = 0
    let scale = 500 / $column_text
    echo "column_mv sampled_mv" > sampling_values
  else
    echo "$column_text $sampled_text" >> sampling_values
  end
  let index = index + 1
end
.endc
.end
