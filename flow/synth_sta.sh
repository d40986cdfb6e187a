#!/usr/bin/env bash
# usage: flow/synth_sta.sh [run folder]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/flow_loop}
lib_dir=${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}/platforms/asap7/lib/NLDM
mkdir -p "$out"

# slow RVT libraries, unpacked for yosys and abc
libs=()
for name in AO OA SIMPLE INVBUF; do
  packed=$(ls "$lib_dir"/asap7sc7p5t_${name}_RVT_SS_nldm_*.lib.gz)
  gunzip -c "$packed" > "$out/${name}_RVT_SS.lib"
  libs+=("$out/${name}_RVT_SS.lib")
done
cp "$(ls "$lib_dir"/asap7sc7p5t_SEQ_RVT_SS_nldm_*.lib)" "$out/SEQ_RVT_SS.lib"
libs+=("$out/SEQ_RVT_SS.lib")

# the word register is the deser's last stage, so the loop starts from a flop
cat > "$out/loop_core.sv" <<'VERILOG'
module loop_core (
  input  logic        wclk,
  input  logic        reset_n,
  input  logic [63:0] samples,
  input  logic        start,
  input  logic        wake,
  input  logic        hold,
  input  logic        coast,
  input  logic        abort,
  input  logic        half_rate,
  input  logic [2:0]  alpha_shift,
  input  logic [7:0]  wake_settle,
  output logic [15:0] data,
  output logic        data_strobe,
  output logic [2:0]  band,
  output logic [6:0]  fine,
  output logic [3:0]  step,
  output logic        tracking,
  output logic        failed,
  output logic [10:0] average_code,
  output logic [8:0]  gain,
  output logic [7:0]  match_up,
  output logic [7:0]  match_down
);
  logic [63:0] word;
  logic        acquire;
  logic [2:0]  edge_slot;
  logic signed [10:0] edge_sum;
  logic [6:0]  edge_count;
  logic [6:0]  edge_count_next;
  logic [6:0]  edge_magnitude;
  logic        edge_negative;
  logic [4:0]  bit_edges;
  logic [5:0]  last_edge;
  logic        edge_seen;

  always_ff @(posedge wclk or negedge reset_n)
    if (!reset_n) word <= '0;
    else word <= samples;

  picker picker (.wclk, .reset_n, .word, .half_rate, .acquire, .data, .data_strobe, .edge_slot,
                 .edge_sum, .edge_count, .edge_count_next, .edge_magnitude, .edge_negative, .bit_edges, .last_edge,
                 .edge_seen);

  cdr cdr (.wclk, .reset_n, .start, .wake, .hold, .coast, .abort, .half_rate, .alpha_shift, .wake_settle,
           .edge_sum, .edge_count, .edge_count_next, .edge_magnitude, .edge_negative, .bit_edges, .last_edge, .edge_seen, .acquire, .band, .fine, .step,
           .tracking, .failed, .fail_no_band(), .fail_gain(), .fail_no_signal(), .average_code, .gain,
           .count_mid(), .count_max(), .search_result(), .match_up, .match_down);
endmodule
VERILOG

# the OpenROAD flow's delay script, with its buffering and sizing
abc_script=$FLOW_HOME/scripts/abc_speed.script
printf 'set_driving_cell BUFx2_ASAP7_75t_R\nset_load 3.898\n' > "$out/abc.constr"

liberty_args=""
for lib in "${libs[@]}"; do liberty_args+=" -liberty $lib"; done

yosys -q -l "$out/yosys.log" -p "
  read_slang $root/rtl/picker.sv $root/rtl/cdr.sv $root/rtl/sigma_delta.sv $out/loop_core.sv --top loop_core
  synth -top loop_core -flatten -booth
  rename -wire t:\$_*DFF*
  dfflibmap $liberty_args -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*
  abc -D 1450 -script $abc_script -constr $out/abc.constr $liberty_args -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*
  opt_clean
  hilomap -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
  setundef -zero
  splitnets -ports
  opt_clean
  stat $liberty_args
  write_verilog -noattr $out/loop_core.v
"

read_libs=""
for lib in "${libs[@]}"; do read_libs+="read_liberty $lib
"; done

# setup at the 1.45 ns word clock with a 5% late derate
cat > "$out/sta.tcl" <<TCL
$read_libs
read_verilog $out/loop_core.v
link_design loop_core
create_clock -name wclk -period 1450 [get_ports wclk]
set_timing_derate -late 1.05
set_input_delay 0 -clock wclk [delete_from_list [all_inputs] [get_ports wclk]]
set_output_delay 0 -clock wclk [all_outputs]
set_load 2 [all_outputs]
set edge_registers [get_cells -regexp {picker.edge_.*|cdr.gain_per_edge.*}]
puts "tracking path: edge and lookup registers to the fine and code registers"
report_checks -path_delay max -from \$edge_registers -to [get_cells -regexp {cdr.modulator.fine.*|cdr.code.*}] -digits 1
puts "worst endpoints"
report_checks -path_delay max -path_group wclk -group_path_count 40 -endpoint_path_count 1 -format end -digits 1
report_checks -path_delay max -path_group wclk -digits 1
report_worst_slack -max -digits 1
report_tns -digits 1
TCL
sta -no_init -exit "$out/sta.tcl" | tee "$out/sta.log"
