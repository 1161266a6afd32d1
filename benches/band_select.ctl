* acavco band selection, sourced by a deck's control section
.control
* Sourcing this file loads it as a circuit of its own (number 1), so the deck's circuit is 2.
setcirc 2

* Two counts per code, vtune held at 0.2 V and then at 1.6 V with en high, each over eight
* periods from 8 ns after a start from the operating point. Codes 3 and 12 are
* counted first, 1/f^2 is taken as linear in the code between them, and the code whose smaller
* margin to 2.40 and 2.60 GHz is largest is counted. A neighbour that those counts and the
* probes' step make better is counted too, and the better of the two is kept. The record goes
* to select.dat: the code, vtune, frequency and the bank switches' peak drain-to-gate voltage
* of each count over its counted span (0 Hz for a count that failed, 0 V with no switch off), the
* varactor's peak gate-to-channel voltage over the same span, the count's length, and the chosen
* code on every row.
* The noise source is sized as the decks size theirs.
alterparam band_counting = 1
alterparam band = 3
reset
noise v(xdut.tp, xdut.tn) inoise lin 1 2.5g 2.5g
let sigma = inoise_spectrum / sqrt(2 * noise_dt)
alterparam noise_sigma = $&sigma
setplot const

let count_code = vector(8) * 0 - 1
let count_vtune = vector(8) * 0
let count_hz = vector(8) * 0
let count_vdg = vector(8) * 0
let count_vgc = vector(8) * 0
let count_ns = vector(8) * 0
let count_stop = 13e-9
let count_code[0] = 3
let count_code[1] = 3
let count_code[2] = 12
let count_code[3] = 12
let count_vtune[0] = 0.2
let count_vtune[1] = 1.6
let count_vtune[2] = 0.2
let count_vtune[3] = 1.6
let counts = 0
let planned = 4
let chosen = -1

while counts < planned
  let code_now = count_code[counts]
  let level_now = count_vtune[counts]
  alterparam band = $&code_now
  alterparam count_vtune = $&level_now
  reset
  save v(xdut.tp) v(xdut.tn) v(vtune) v(xdut.sw0) v(xdut.sw1) v(xdut.sw2) v(xdut.sw3) v(xdut.xcore.bank_a0) v(xdut.xcore.bank_b0) v(xdut.xcore.bank_a1) v(xdut.xcore.bank_b1) v(xdut.xcore.bank_a2) v(xdut.xcore.bank_b2) v(xdut.xcore.bank_a3) v(xdut.xcore.bank_b3)
  tran 4p $&count_stop 0 4p

  * COUNT
  let tank = v(xdut.tp) - v(xdut.tn)
  meas tran count_time trig tank val=0 rise=1 td=8n targ tank val=0 rise=9 td=8n
  let count_now = 8 / count_time
  let late = time gt 8e-9
  let drain_gate = vector(8)
  let drain_gate[0] = vecmax((v(xdut.xcore.bank_a0) - v(xdut.sw0)) * late)
  let drain_gate[1] = vecmax((v(xdut.xcore.bank_b0) - v(xdut.sw0)) * late)
  let drain_gate[2] = vecmax((v(xdut.xcore.bank_a1) - v(xdut.sw1)) * late)
  let drain_gate[3] = vecmax((v(xdut.xcore.bank_b1) - v(xdut.sw1)) * late)
  let drain_gate[4] = vecmax((v(xdut.xcore.bank_a2) - v(xdut.sw2)) * late)
  let drain_gate[5] = vecmax((v(xdut.xcore.bank_b2) - v(xdut.sw2)) * late)
  let drain_gate[6] = vecmax((v(xdut.xcore.bank_a3) - v(xdut.sw3)) * late)
  let drain_gate[7] = vecmax((v(xdut.xcore.bank_b3) - v(xdut.sw3)) * late)
  let stress_now = vecmax(drain_gate)
  let varactor_now = vecmax((v(xdut.tp) - v(vtune)) * late)
  let varactor_other = vecmax((v(xdut.tn) - v(vtune)) * late)
  if varactor_other > varactor_now
    let varactor_now = varactor_other
  end
  set count_found = "$&count_now"
  set stress_found = "$&stress_now"
  set varactor_found = "$&varactor_now"
  setplot const
  let count_hz[counts] = $count_found
  let count_vdg[counts] = $stress_found
  let count_vgc[counts] = $varactor_found
  let count_ns[counts] = count_stop * 1e9
  let counts = counts + 1

  * CODE FROM THE PROBES
  if counts = 4
    let step_low = (1 / count_hz[2]^2 - 1 / count_hz[0]^2) / 9
    let step_high = (1 / count_hz[3]^2 - 1 / count_hz[1]^2) / 9
    let best = -1e12
    let code = 0
    while code < 16
      let low = 2.4e9 - 1 / sqrt(1 / count_hz[0]^2 + (code - 3) * step_low)
      let high = 1 / sqrt(1 / count_hz[1]^2 + (code - 3) * step_high) - 2.6e9
      let margin = low
      if high < low
        let margin = high
      end
      if margin > best
        let best = margin
        let chosen = code
      end
      let code = code + 1
    end
    let count_code[4] = chosen
    let count_code[5] = chosen
    let count_vtune[4] = 0.2
    let count_vtune[5] = 1.6
    let planned = 6
  end

  * NEIGHBOUR
  * A code up adds capacitance and lowers both ends, a code down raises them.
  if counts = 6
    let low = 2.4e9 - count_hz[4]
    let high = count_hz[5] - 2.6e9
    let margin = low
    if high < low
      let margin = high
    end
    let direction = -1
    if low < high
      let direction = 1
    end
    let neighbour = chosen + direction
    let low_next = 2.4e9 - 1 / sqrt(1 / count_hz[4]^2 + direction * step_low)
    let high_next = 1 / sqrt(1 / count_hz[5]^2 + direction * step_high) - 2.6e9
    let margin_next = low_next
    if high_next < low_next
      let margin_next = high_next
    end
    if margin_next > margin
      if neighbour >= 0
        if neighbour <= 15
          let count_code[6] = neighbour
          let count_code[7] = neighbour
          let count_vtune[6] = 0.2
          let count_vtune[7] = 1.6
          let planned = 8
        end
      end
    end
  end
end

* CHOICE
* The neighbour replaces the computed code only if its own counts give a larger smaller margin.
if planned = 8
  let low = 2.4e9 - count_hz[6]
  let high = count_hz[7] - 2.6e9
  let margin_next = low
  if high < low
    let margin_next = high
  end
  if margin_next > margin
    let chosen = count_code[6]
  end
end
let count_chosen = vector(8) * 0 + chosen
set width=200
print count_code count_vtune count_hz count_vdg count_vgc count_ns count_chosen > select.dat

* The deck goes on at the chosen code with its own sources, noise and saves.
delete all
alterparam band = $&chosen
alterparam band_counting = 0
alterparam noise_sigma = 1u
reset
.endc
