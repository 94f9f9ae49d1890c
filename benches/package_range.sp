* tsuga-lna package range: stability and band figures over the ground and supply bonds
.include ../fixture/coil.spice
* KLU, because with the default solver the operating point at slow_cold found no
* solution and fell back to a transient one that ran for minutes. gmin at 1e-11
* cured that too but made each sp at fast take 13 s instead of 0.5 s.
.options klu

Vdd vdd board_gnd {vdd}
Ven en_drive board_gnd {vdd}
Ren en_drive en 1k

Vport1 in_pin board_gnd dc 0 ac 1 portnum 1 z0 50
Vport2 out_pin board_gnd dc 0 ac 0 portnum 2 z0 50
Cnext out_pin board_gnd 0.2p
.include ../fixture/lna_board.spice

.control
* Every vector below is made before the first analysis, so that it lives in the
* constants plot and outlasts the plot of each run.
let points = 0
let bond_error = 0
let k_run = 0
let delta_run = 0
let mu_run = 0
let s21_run_db = 0
let s21_centre_db = 0
let s11_run_db = 0
let s12_run_db = 0
let k_worst = 1e9
let delta_worst = 0
let s21_worst_db = 1e9
let s11_worst_db = -1e9
let s12_nominal_db = 0
let lvss_nh = 0
let lvdd_nh = 0
let runs = 0
let nominal_runs = 0
let ideal_runs = 0

op
.include op_report.ctl

* sp keeps its S-parameters only with every node saved, so there is no save
* list. Each plot is destroyed before the next analysis instead, and a run that
* fails leaves no S-parameters behind: points then keeps its 0 and the bench stops.
* The range is lvss 0.25 to 1 nH and lvdd 0.5 to 2 nH. lvss 0.625 nH (one of
* the three vss downbonds lost) runs at lvdd 1 nH only, and lvss 1 fH, an ideal
* ground return, is printed beside the range and judged by no row.
set every_lvdd = ( 0.5n 1n 2n )
set nominal_lvdd = ( 1n )
foreach lvss_value 0.25n 0.5n 0.625n 1n 1f
  set lvdd_values = ( $every_lvdd )
  if ($lvss_value eq 0.625n) or ($lvss_value eq 1f)
    set lvdd_values = ( $nominal_lvdd )
  end
  foreach lvdd_value $lvdd_values
    alterparam lvss = $lvss_value
    alterparam lvdd = $lvdd_value
    reset

    * bonds as the run holds them
    let bond_error = abs(@lbond_vss1[inductance] / (2 * $lvss_value) - 1)
    let bond_error = bond_error + abs(@lbond_out_gnd1[inductance] / (2 * $lvss_value) - 1)
    let bond_error = bond_error + abs(@lbond_vdd[inductance] / $lvdd_value - 1)
    if bond_error > 1e-6
      echo "Error: the bonds did not take lvss = $lvss_value, lvdd = $lvdd_value"
      quit 1
    end

    * Rollett K, mu and |Delta|, 0.1 to 10 GHz
    destroy all
    let points = 0
    sp lin 250 0.1e9 10e9
    let points = length(S_2_1)
    if points <> 250
      echo "Error: no stability run at lvss = $lvss_value, lvdd = $lvdd_value"
      quit 1
    end
    let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
    let rollett = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2 * mag(S_1_2 * S_2_1))
    let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - conj(S_1_1) * delta) + mag(S_1_2 * S_2_1))
    let k_run = vecmin(rollett)
    let mu_run = vecmin(mu)
    let delta_run = vecmax(mag(delta))

    * band
    destroy all
    let points = 0
    sp lin 3 2.11e9 2.17e9
    let points = length(S_2_1)
    if points <> 3
      echo "Error: no band run at lvss = $lvss_value, lvdd = $lvdd_value"
      quit 1
    end
    let s21_run_db = vecmin(db(S_2_1))
    let s21_centre_db = db(S_2_1[1])
    let s11_run_db = vecmax(db(S_1_1))
    let s12_run_db = vecmax(db(S_1_2))
    let lvss_nh = $lvss_value * 1e9
    let lvdd_nh = $lvdd_value * 1e9
    echo "lvss $&lvss_nh nH, lvdd $&lvdd_nh nH: K $&k_run, mu $&mu_run, |Delta| $&delta_run, S21 $&s21_run_db dB (2.14 GHz $&s21_centre_db dB), S11 $&s11_run_db dB, S12 $&s12_run_db dB"

    * worst over the range
    if $lvss_value eq 1f
      let ideal_runs = ideal_runs + 1
    else
      if k_run < k_worst
        let k_worst = k_run
      end
      if delta_run > delta_worst
        let delta_worst = delta_run
      end
      if s21_run_db < s21_worst_db
        let s21_worst_db = s21_run_db
      end
      if s11_run_db > s11_worst_db
        let s11_worst_db = s11_run_db
      end
      if ($lvss_value eq 0.5n) and ($lvdd_value eq 1n)
        let s12_nominal_db = s12_run_db
        let nominal_runs = nominal_runs + 1
      end
      let runs = runs + 1
    end
  end
end

if (runs <> 10) or (nominal_runs <> 1) or (ideal_runs <> 1)
  echo "Error: $&runs range runs, $&nominal_runs nominal and $&ideal_runs ideal, not 10, 1 and 1"
  quit 1
end

let range_k_min = k_worst
let range_delta_max = delta_worst
let range_s21_min_db = s21_worst_db
let range_s11_max_db = s11_worst_db
let s12_max_db = s12_nominal_db
print range_k_min range_delta_max range_s21_min_db range_s11_max_db s12_max_db

* the whole run, since each reset starts the analysis time again
rusage totalcputime
.endc
.end
