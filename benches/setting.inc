* Window ends and the 10 MHz setting of nq_lpf, for every deck that judges
* a row there. It alters vvc, vinp and vinn, which the including deck must
* set to $vcset again afterwards.
.control
set noaskquit
set target = 10e6
set fallback = 1.2
set steps = 16

* WINDOW ENDS
* fcut_at keeps -1 where its measure finds no crossing.
set end = low
foreach vcnow 1.0 1.6
  alter vvc dc = $vcnow
  alter vinp dc = $vcnow
  alter vinn dc = $vcnow
  op
  let cmerr = 1e3*((v(outp) + v(outn))/2 - $vcnow)
  set cm_$end = "$&cmerr"
  ac dec 50 100k 1g
  let gdiff = db(v(outp) - v(outn))
  meas ac gref_at find gdiff at=100k
  let gcut = gref_at - 3.0103
  let fcut_at = -1
  meas ac fcut_at when gdiff=$&gcut
  set fc_$end = "$&fcut_at"
  destroy all
  set end = high
end

* BISECTION OF VC FOR THE 10 MHZ CUTOFF
let found = 0
if $fc_low > 0 and $fc_high > 0 and $fc_low < $target and $fc_high > $target
  let found = 1
end
set found = "$&found"
set vclo = 1.0
set vchi = 1.6
if $found eq 1
  repeat $steps
    let mid = ($vclo + $vchi)/2
    set vcnow = "$&mid"
    alter vvc dc = $vcnow
    alter vinp dc = $vcnow
    alter vinn dc = $vcnow
    ac dec 50 100k 1g
    let gdiff = db(v(outp) - v(outn))
    meas ac gref_mid find gdiff at=100k
    let gcut = gref_mid - 3.0103
    let fcut_mid = -1
    meas ac fcut_mid when gdiff=$&gcut
    if fcut_mid > $target
      set vchi = $vcnow
    else
      set vclo = $vcnow
    end
    destroy all
  end
  let vcset = ($vclo + $vchi)/2
else
  let vcset = $fallback
end
set vcset = "$&vcset"

.endc
