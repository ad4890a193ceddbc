#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# loop.sh   Closed-loop transistor run of bhiclk
# ------------------------------------------------------------------------------
# Runs at the corner that signoff sets, in the two-run form. The oscillator
# part of the loop (loop_osc.sp) gives the bias operating point, the ring
# frequency against its control current in every band, and the divider's
# phase at the preset. The settling run then closes the loop with every block
# on transistors except the ring, divider and output buffer, which are
# behavioural and fitted to those runs (loop_settle.sp), from a phase error of
# +300 to +550 ps until it has settled. The transistor run closes the loop on
# every block's transistors for ten reference cycles, started near lock, and
# shows the output count and the sign of the correction. Both closed-loop runs
# co-simulate the logic and run side by side.
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
meas=$root/build/meas/bhiclk_meas
cosim=$root/build/logic/bhiclk_cosim.so
kitcells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

for file in "$meas" "$cosim" "$kitcells" "$header" "$netlist"; do
    [ -f "$file" ] || { echo "loop: missing $file (run make first)" >&2; exit 1; }
done

cd "$dir"
started=$(date +%s)
vdd=$(awk '$1 == ".param" && $2 ~ /^vdd=/ {sub("vdd=", "", $2); print $2}' "$header" | tail -n 1)
[ -n "$vdd" ] || { echo "loop: no vdd in the header" >&2; exit 1; }
half_vdd=$(awk -v v="$vdd" 'BEGIN {print v / 2}')

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
ref_period=20                            # ns
track_cycle=${LOOP_TRACK_CYCLE:-6}       # transistor run, CTRL track written for this edge or the next
settle_cycles=${LOOP_SETTLE_CYCLES:-56}  # settling run, cycles after the first compare
settle_error_ps=700                      # settling run, entry error at the ref pin, before the receiver delay
transistor_cycles=10                     # transistor run, cycles after the first compare
entry_error_ps=${LOOP_ENTRY_ERROR_PS:-400}  # transistor run, at the ref pin, before the receiver delay
fit_start=40                             # ns
fit_segment=16                           # ns a fit point
fit_codes="75 107 139"
logic_latency=0.2                        # ns from a ref edge to the logic's outputs

# CTRL for track: delta-sigma on, KI 3 and 9, no acquisition gear, no trim
ctrl_track=$(( (1 << 12) | (3 << 6) | (9 << 2) | 1 ))

# ------------------------------------------------------------------------------
# Stimulus pieces
# ------------------------------------------------------------------------------
# A level source for one digital input: name, node, level at t = 0, then
# "time value" pairs
level_source() {
    local name=$1 node=$2 previous=$3; shift 3
    local points="0 $previous"
    while [ $# -gt 1 ]; do
        local time=$1 value=$2; shift 2
        points="$points $(awk -v t="$time" 'BEGIN {printf "%.4fn", t - 0.05}') $previous ${time}n $value"
        previous=$value
    done
    echo "$name $node 0 pwl($points)"
}

bit() { echo $(( ($1 >> $2) & 1 )); }
level() { awk -v b="$1" -v v="$vdd" 'BEGIN {print b * v}'; }
edge_time() { awk -v d="$1" -v c="$2" -v p="$ref_period" -v l="${3:-0}" 'BEGIN {printf "%.4f", d + c * p + l}'; }

# Level sources for the bits of a value over time: source prefix, node
# prefix, bit count, value at t = 0, then "time value" entries
bit_sources() {
    local prefix=$1 nodes=$2 width=$3 initial=$4; shift 4
    local index entry time value
    for index in $(seq 0 $(( width - 1 ))); do
        local pairs=()
        for entry in "$@"; do
            read -r time value <<<"$entry"
            pairs+=("$time $(level "$(bit "$value" "$index")")")
        done
        level_source "$prefix$index" "$nodes$index" "$(level "$(bit "$initial" "$index")")" ${pairs[*]}
    done
}

# Register writes, "cycle address data" each: data change at the falling edge
# before the sampling edge, and the strobe falls a quarter cycle after it.
register_stimulus() {
    local delay=$1; shift
    local entry cycle address data t_set t_clear
    local we_points=() addr_points=() data_points=()
    for entry in "$@"; do
        read -r cycle address data <<<"$entry"
        t_set=$(edge_time "$delay" "$cycle" -$(( ref_period / 2 )))
        t_clear=$(edge_time "$delay" "$cycle" $(( ref_period / 4 )))
        we_points+=("$t_set $vdd $t_clear 0")
        addr_points+=("$t_set $address")
        data_points+=("$t_set $data")
    done
    level_source vwe we 0 ${we_points[*]}
    bit_sources va a 4 0 "${addr_points[@]}"
    bit_sources vw w 16 0 "${data_points[@]}"
}

# Codes into the kit buffers as the logic drives them, "time band code" each.
# The co-simulated logic starts with every flop at one, so its outputs go from
# zero at the operating point to band 7 and code 255, and then to the reset
# values (band 4, code 128) when rst_n falls at 0.15 ns. bias_en follows rst_n.
code_stimulus() {
    local entry time band code
    local codes=() bands=()
    for entry in "0.06 7 255" "0.14 4 128" "$@"; do
        read -r time band code <<<"$entry"
        codes+=("$time $code")
        bands+=("$time $band")
    done
    bit_sources vdac l_dac 8 0 "${codes[@]}"
    bit_sources vband l_b 3 0 "${bands[@]}"
    echo "vdith l_dith 0 0"
    echo "vbiasen l_biasen 0 pwl(0 0 0.01n 0 0.06n $vdd 0.13n $vdd 0.18n 0 1.03n 0 1.08n $vdd)"
}

osc_head() {
    cat <<EOF
$1
.include $header
.include $netlist
.include $root/circuits/divider16.sp
.include $kitcells
.options method=trap
EOF
}

loop_head() {
    cat <<EOF
$1
.include $header
.include $netlist
.include $root/circuits/tdc.sp
.include $root/circuits/divider16.sp
.include $root/circuits/bhiclk_analog.sp
.include $kitcells
.options method=trap
.model loop_logic d_cosim simulation="$cosim" delay=1p
EOF
}

run_spice() {
    local deck=$1 log=$2
    if ! ngspice -b "$deck" >"$log" 2>&1; then
        echo "loop: ngspice failed on $deck, see $dir/$log" >&2
        tail -n 20 "$log" >&2
        exit 1
    fi
    if grep -qiE '^(error|.*fatal)|simulation interrupted|timestep too small' "$log"; then
        echo "loop: ngspice reported an error in $dir/$log" >&2
        grep -iE 'error|fatal|timestep too small' "$log" | head -n 5 >&2
        exit 1
    fi
}

# ------------------------------------------------------------------------------
# 0  Operating point with the bias enabled
# ------------------------------------------------------------------------------
# bias_en comes from the logic, whose outputs are zero at the operating point,
# so the runs start with the bias, pump, V2I and DAC nodes at the values found
# here instead of simulating the bias start-up each time.
{
    osc_head "bhiclk loop operating point, bias enabled"
    for bit_index in 0 1 2 3 4 5 6 7; do
        echo "vdac$bit_index l_dac$bit_index 0 $(level "$(bit 128 "$bit_index")")"
    done
    for bit_index in 0 1 2; do
        echo "vband$bit_index l_b$bit_index 0 $(level "$(bit 4 "$bit_index")")"
    done
    echo "vdith l_dith 0 0"
    echo "vbiasen l_biasen 0 $vdd"
    echo ".include $root/benches/loop_osc.sp"
    echo ".control"
    echo "set num_threads=1"
    echo "set width=400"
    echo "op"
    echo "print all > op.txt"
    echo ".endc"
    echo ".end"
} > op.sp
run_spice op.sp op.log
awk -F' = ' '
    NF == 2 && $1 !~ /#/ {
        name = $1; gsub(/ /, "", name)
        if (name ~ /^(xbias|xpump|xv2i|xdac)\./ || name ~ /^(vbn|vbp|vcm|vbr|vprop|ictl)$/) {
            printf ".ic v(%s)=%s\n", name, $2 > "osc.ic"
            printf ".ic v(xana.%s)=%s\n", name, $2 > "loop.ic"
        }
    }' op.txt
[ -s osc.ic ] && grep -q 'v(vcm)' osc.ic || { echo "loop: no operating point in op.txt" >&2; exit 1; }

# ------------------------------------------------------------------------------
# 1  Fit: frequency over bands at three codes
# ------------------------------------------------------------------------------
fit_entries=()
time=$fit_start
for band in 0 1 2 3 4 5 6 7; do
    for code in $fit_codes; do
        fit_entries+=("$time $band $code")
        time=$(( time + fit_segment ))
    done
done
fit_stop=$time

{
    osc_head "bhiclk loop fit, oscillator over bands and codes"
    code_stimulus "${fit_entries[@]}"
    cat osc.ic
    echo ".ic v(xring.n1)=0"
    echo ".include $root/benches/loop_osc.sp"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 25p ${fit_stop}n 0 25p"
    for entry in "${fit_entries[@]}"; do
        read -r time band code <<<"$entry"
        echo "let period = -1"
        echo "let current = -1"
        echo "meas tran period trig v(osc) val=$half_vdd td=$(( time + 3 ))n rise=1 targ v(osc) val=$half_vdd td=$(( time + 3 ))n rise=5"
        echo "meas tran current avg i(vsense_ictl) from=$(( time + 3 ))n to=$(( time + fit_segment ))n"
        echo "echo fit $band $code \$&period \$&current"
    done
    echo ".endc"
    echo ".end"
} > fit.sp
run_spice fit.sp fit.log

# The band whose 800 MHz code lies nearest the window centre (107), the code
# from the parabola through its three points, and the local gain
read -r preset_band fit_code fit_kdac < <(awk '
    $1 == "fit" {
        if ($4 <= 0 || $5 <= 0) { print "loop: failed fit point " $0 > "/dev/stderr"; bad = 1; next }
        f[$2, $3] = 4 / $4 / 1e6
    }
    END {
        if (bad) exit 1
        best = -1
        for (band = 0; band < 8; band++) {
            low = f[band, 75]; mid = f[band, 107]; high = f[band, 139]
            if (low == "" || mid == "" || high == "") exit 1
            if (800 < low || 800 > high) continue
            # Lagrange parabola in code, solved by bisection over 75..139
            a = 75; b = 139
            for (i = 0; i < 60; i++) {
                c = (a + b) / 2
                value = low * (c - 107) * (c - 139) / ((75 - 107) * (75 - 139)) \
                      + mid * (c - 75) * (c - 139) / ((107 - 75) * (107 - 139)) \
                      + high * (c - 75) * (c - 107) / ((139 - 75) * (139 - 107))
                if (value < 800) a = c; else b = c
            }
            distance = c > 107 ? c - 107 : 107 - c
            if (best < 0 || distance < best) {
                best = distance; chosen = band; code = c
                kdac = (c < 107) ? (mid - low) / 32 : (high - mid) / 32
            }
        }
        if (best < 0) exit 1
        printf "%d %.3f %.4f\n", chosen, code, kdac
    }' fit.log) || { echo "loop: no band reaches 800 MHz between codes 75 and 139" >&2; exit 1; }

# ------------------------------------------------------------------------------
# 2  Phase: the oscillator part at the preset, to place ref against fb
# ------------------------------------------------------------------------------
# A PRESET write sampled at edge 3 drives band at that edge and the code at
# the falling edge after it, as the logic does. Delaying ref also delays that
# write while the ring runs at the power-up code, so fb moves with the delay.
# Runs at delays of 0 and 10 ns give that dependence. The first run also
# measures the frequency at the integer code, which refines the fraction that
# the dither supplies.
phase_stop=$(( (track_cycle + 4) * ref_period ))
phase_runs() {
    local delay band_time code_time
    for delay in 0 10; do
        band_time=$(edge_time "$delay" 3 "$logic_latency")
        code_time=$(edge_time "$delay" 3.5 "$logic_latency")
        {
            osc_head "bhiclk loop phase run, oscillator at the preset"
            code_stimulus "$band_time $preset_band 255" "$code_time $preset_band $preset_integer"
            cat osc.ic
            echo ".ic v(xring.n1)=0"
            echo ".include $root/benches/loop_osc.sp"
            echo ".control"
            echo "set num_threads=1"
            echo "set wr_singlescale"
            echo "set wr_vecnames"
            echo "tran 25p ${phase_stop}n 0 25p"
            echo "wrdata phase$delay.dat v(fb)"
            echo ".endc"
            echo ".end"
        } > "phase$delay.sp"
        run_spice "phase$delay.sp" "phase$delay.log"
        "$meas" edges "phase$delay.dat" 'v(fb)' "$half_vdd" rise | awk '{print $3}' > "phase$delay.edges"
    done
}

preset_integer=$(awk -v c="$fit_code" 'BEGIN {printf "%d", int(c)}')
for attempt in 1 2; do
    phase_runs
    # fb period over its last four edges, at the integer code
    refined=$(awk -v c="$preset_integer" -v k="$fit_kdac" '
        { t[NR] = $1 }
        END {
            if (NR < 6) exit 1
            f = 16 * 4 / (t[NR] - t[NR - 4]) / 1e6
            printf "%.4f %.3f\n", c + (800 - f) / k, f
        }' phase0.edges) || { echo "loop: too few fb edges in the phase run" >&2; exit 1; }
    read -r preset_code preset_integer_mhz <<<"$refined"
    integer=$(awk -v c="$preset_code" 'BEGIN {printf "%d", int(c)}')
    [ "$integer" = "$preset_integer" ] && break
    preset_integer=$integer
done
[ "$integer" = "$preset_integer" ] || { echo "loop: the refined code left its integer twice" >&2; exit 1; }
preset_fraction=$(awk -v c="$preset_code" 'BEGIN {printf "%d", int((c - int(c)) * 1024)}')
preset_word=$(( (preset_band << 8) | preset_integer ))

# fb(d) = fb(0) + slope d near the compare time, and ref(d) = fb(d) - error.
# Both runs are equal until the first PRESET, so fb edges pair by count.
compare_nominal=$(( (track_cycle + 1) * ref_period ))
read -r ref_delay compare_cycle < <(awk -v tc="$compare_nominal" -v e="$entry_error_ps" -v p="$ref_period" '
    FNR == 1 { file++ }
    file == 1 { first[FNR] = $1 * 1e9; count1 = FNR }
    file == 2 { second[FNR] = $1 * 1e9; count2 = FNR }
    END {
        for (i = 1; i <= count1; i++) if (first[i] >= tc - p / 2) break
        if (i > count1 || i > count2) exit 1
        slope = (second[i] - first[i]) / 10
        if (slope >= 1 || slope <= -p) exit 1
        target = first[i] - e / 1000
        cycle = int(target / p)
        delay = (target - cycle * p) / (1 - slope)
        while (delay >= p) { delay -= p; cycle++ }
        printf "%.4f %d\n", delay, cycle
    }' phase0.edges phase10.edges) || { echo "loop: fb edges of the two phase runs do not pair" >&2; exit 1; }

# ------------------------------------------------------------------------------
# 3  Settling run, behavioural ring, divider and buffer
# ------------------------------------------------------------------------------
# The ring's phase starts when the preset code reaches the DAC, at the value
# that puts fb settle_error_ps behind ref at the first compare, for the
# frequency that the fit gives at the integer code.
read -r fit_i0 fit_i1 fit_i2 fit_f0 fit_f1 fit_f2 < <(awk -v b="$preset_band" '
    $1 == "fit" && $2 == b { i[$3] = $5; f[$3] = 4 / $4 / 1e6 }
    END { printf "%.6e %.6e %.6e %.4f %.4f %.4f\n", i[75], i[107], i[139], f[75], f[107], f[139] }' fit.log)
ictl_volts=$(awk -F'=' '$1 ~ /v\(ictl\)/ {print $2}' osc.ic)
[ -n "$ictl_volts" ] || { echo "loop: no ictl operating point" >&2; exit 1; }
settle_write=5
start_time=$(edge_time 0 3.5 "$logic_latency")
start_phase=$(awk -v c="$(( settle_write + 1 ))" -v p="$ref_period" -v e="$settle_error_ps" -v s="$start_time" \
    -v f="$preset_integer_mhz" '
    BEGIN {
        cycles = f * 1e-3 * (c * p + e / 1000 - s)
        phase = -cycles - 16 * int(-cycles / 16)
        while (phase < 0) phase += 16
        printf "%.6f\n", phase
    }')
settle_stop=$(( (settle_write + 1 + settle_cycles) * ref_period + 5 ))

awk '
    /^\.subckt (ring|tspc_div2|outbuf)( |$)/ { skip = 1 }
    !skip { print }
    /^\.ends/ { skip = 0 }' "$netlist" > settle_cells.spice
{
    echo "bhiclk settling run, behavioural ring, divider and buffer"
    echo ".include $header"
    echo ".include settle_cells.spice"
    echo ".include $root/circuits/tdc.sp"
    echo ".include $root/circuits/bhiclk_analog.sp"
    echo ".include $kitcells"
    echo ".options method=trap"
    echo ".model loop_logic d_cosim simulation=\"$cosim\" delay=1p"
    echo ".param ictl_volts=$ictl_volts start_time=${start_time}n start_phase=$start_phase"
    echo ".param fit_i0=$fit_i0 fit_i1=$fit_i1 fit_i2=$fit_i2 fit_f0=$fit_f0 fit_f1=$fit_f1 fit_f2=$fit_f2"
    echo ".include $root/benches/loop_settle.sp"
    echo ".ic v(xana.osc)=$start_phase"
    echo ".param ref_delay=0"
    echo "vrstn rstn 0 pwl(0 $vdd 0.1n $vdd 0.15n 0 1n 0 1.05n $vdd)"
    register_stimulus 0 "3 1 $preset_word" "4 2 $preset_fraction" "$settle_write 0 $ctrl_track"
    grep -v 'xring\.' loop.ic
    echo ".include $root/benches/loop_body.sp"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 25p ${settle_stop}n 0 100p"
    echo "wrdata settle.dat v(ref) v(fb) v(code) v(xana.vprop) v(xana.vcm) v(pfd_en) v(dith)"
    echo ".endc"
    echo ".end"
} > settle.sp

# ------------------------------------------------------------------------------
# 4  Transistor run, every block on transistors
# ------------------------------------------------------------------------------
# rst_n is pulsed low from 0.15 to 1 ns. The reset values are bypass, band 4
# and code 128, and bias_en, which follows rst_n, drops for that nanosecond in
# every run alike. PRESET and PRELOAD are written on edges 3 and 4, after the
# reset synchroniser has released.
write_cycle=$(( compare_cycle - 1 ))
[ "$write_cycle" -gt 4 ] || { echo "loop: track would start before the preset is written" >&2; exit 1; }
transistor_stop=$(( (compare_cycle + transistor_cycles) * ref_period + 5 ))
{
    loop_head "bhiclk transistor run, every block on transistors"
    echo ".param ref_delay=${ref_delay}n"
    echo "vrstn rstn 0 pwl(0 $vdd 0.1n $vdd 0.15n 0 1n 0 1.05n $vdd)"
    register_stimulus "$ref_delay" "3 1 $preset_word" "4 2 $preset_fraction" "$write_cycle 0 $ctrl_track"
    cat loop.ic
    echo ".ic v(xana.xring.n1)=0"
    echo ".include $root/benches/loop_body.sp"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "tran 25p ${transistor_stop}n 0 25p"
    echo "wrdata transistor.dat v(ref) v(fb) v(clk_out) i(vana) v(code) v(xana.vprop) v(xana.vcm) v(pfd_en)"
    echo ".endc"
    echo ".end"
} > transistor.sp

run_spice settle.sp settle.log &
settle_job=$!
run_spice transistor.sp transistor.log &
transistor_job=$!
wait "$settle_job" || { echo "loop: the settling run failed" >&2; exit 1; }
wait "$transistor_job" || { echo "loop: the transistor run failed" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# meas exits 1 when it leaves out a figure that it could not make; the rows of
# a missing figure fail in sign-off. Each run's figures carry its name.
measure() {
    local status=0
    "$meas" loop "$@" || status=$?
    [ "$status" -le 1 ] || exit 1
}
measure settle.dat --ref 'v(ref)' --fb 'v(fb)' --out 'v(fb)' --ratio 1 --vth "$half_vdd" \
    --series settle_error.txt | sed 's/^/settle_/' > settle_figures.txt
measure transistor.dat --ref 'v(ref)' --fb 'v(fb)' --out 'v(clk_out)' --vth "$half_vdd" \
    --cycles 8 --supply-current 'i(vana)' --vdd "$vdd" --series transistor_error.txt |
    sed 's/^/transistor_/' > transistor_figures.txt
cat settle_figures.txt transistor_figures.txt

figure() { awk -v n="$1" '$1 == n {print $3}' "$2"; }
settle_locked=$(figure settle_locked settle_figures.txt)
transistor_count=$(figure transistor_out_cycles transistor_figures.txt)

# Correction sign: from the first compare to the next, the error must shrink
# without changing sign
correction=$(awk -v c="$compare_cycle" 'NR > 1 { err[$1] = $3 }
    END {
        if (!((c in err) && ((c + 1) in err))) { print "none"; exit }
        a = err[c]; b = err[c + 1]
        if (a < 0) { a = -a; b = -b }
        if (a <= 40) { print "none"; exit }
        print (b < a && b > -40) ? 1 : 0
    }' transistor_error.txt)
echo "transistor_correction_sign = ${correction/none/0}"

echo "compare_cycle = $compare_cycle"
echo "preset_band = $preset_band"
echo "preset_code = $preset_code"
echo "fit_kdac_mhz = $fit_kdac"
echo "preset_integer_mhz = $preset_integer_mhz"
if [ -n "$settle_locked" ] && [ -n "$transistor_count" ] && [ "$correction" != none ]; then
    echo "locked = $(( settle_locked == 1 && transistor_count == 128 && correction == 1 ? 1 : 0 ))"
fi
value=$(figure settle_static_phase_error_ps settle_figures.txt)
[ -n "$value" ] && echo "static_phase_error_ps = $value"
for name in ref_spur_dbc power_mw; do
    value=$(figure "transistor_$name" transistor_figures.txt)
    [ -n "$value" ] && echo "$name = $value"
done
echo "run_s = $(( $(date +%s) - started ))"
