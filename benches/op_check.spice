* ----------------------------------------------------------------------------
* op_check.spice   fails a deck whose operating point is false
* ----------------------------------------------------------------------------
* ngspice can report an operating point as converged whose currents do not
* balance, and every analysis built on it is then wrong. From a true one a
* transient stands still, so this one runs 10 us from the operating point and
* quits with 1 if any node of op_check_nodes moves by more than 1 mV, or is
* not there at all. With op_check_codes set it runs at each of those tune
* codes and leaves the last one applied; otherwise at the circuit as it is.

.control
set op_check_count = 0
if $?op_check_nodes
  set op_check_count = $#op_check_nodes
end
if $op_check_count eq 0
  echo "operating point check: the deck names no node to hold"
  quit 1
end

set op_check_runs = ( deck )
if $?op_check_codes
  set op_check_runs = ( $op_check_codes )
end
set op_check_largest = 0
set op_check_largest_at = none

foreach op_check_run $op_check_runs
  set op_check_where = "the deck's operating point"
  if $?op_check_codes
    alterparam code = $op_check_run
    reset
    set op_check_where = "code $op_check_run"
  end
  tran 0.1u 10u 0 0.1u

  * Each movement starts at -1, so a node that is not there fails.
  foreach op_check_node $op_check_nodes
    let op_check_move = -1
    let op_check_move = vecmax(abs(v($op_check_node) - v($op_check_node)[0]))
    if op_check_move lt 0
      echo "operating point check: no node $op_check_node at $op_check_where"
      quit 1
    end
    if op_check_move gt 1e-3
      echo "operating point check: $op_check_node moved $&op_check_move V in 10 us from $op_check_where"
      quit 1
    end
    if op_check_move gt $op_check_largest
      set op_check_largest = $&op_check_move
      set op_check_largest_at = "$op_check_node at $op_check_where"
    end
  end
  destroy
end
echo "operating point check: largest movement $op_check_largest V, $op_check_largest_at"
.endc
