#!/usr/bin/env bash
#==============================================================================
# run.sh   Follower loop runs at one or every crossing point
#==============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
run_root=${RUN_ROOT:-${TMPDIR:-/tmp}/crossings}
netlist=${NETLIST:-$here/prototype2.spice}
# the input common mode, V: 0.85 for the second prototype, and for the
# engine's design the VCM of its record (the .param vcm of benches/loop.sp)
vcm=${VCM:-}
kit_lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
figures=(gain_db ugf_mhz pm_deg crossings ugf_vinj_mhz pm_vinj_deg idd_ua
         vout_v va_v vb_v vc_v vsg6_v vsg8_v vth8_v rz_kohm rz_gm6
         margin9_mv id10_ua)

# crossing points, CORNER TEMP VDD PASSIVES
points=(
  "tt  27  1.2  nom"   "ss  125 1.2  high"  "ff  -40 1.2  low"
  "tt  -40 1.2  nom"   "tt  -40 1.14 nom"   "ff  -40 1.14 nom"
  "ss  -40 1.14 nom"   "ss  -40 1.2  nom"
  "ss  27  1.2  low"   "ss  125 1.2  low"   "ss  27  1.2  nom"
  "ss  125 1.2  nom"
  "tt  -20 1.2  nom"   "tt  -15 1.2  nom"   "tt  -10 1.2  nom"
  "tt  -5  1.2  nom"   "tt  0   1.2  nom"   "tt  10  1.2  nom"
  "ss  30  1.2  nom"   "ss  35  1.2  nom"   "ss  40  1.2  nom"
  "ss  45  1.2  nom"   "ss  50  1.2  nom"   "ss  75  1.2  nom"
  "ss  100 1.2  nom"
  "tt  -40 1.26 nom"   "ss  -40 1.26 nom"
  "ss  125 1.14 nom"   "ss  125 1.14 low"
  "ff  125 1.14 nom"   "ff  125 1.14 high"
)

# the six locked corners with their passives, then tt, ss and ff at -40 C, 1.14 V
locked=(
  "tt  27  1.2  nom"   "ss  125 1.2  high"  "ff  -40 1.2  low"
  "tt  -40 1.14 nom"   "tt  125 1.14 low"   "ss  27  1.2  nom"
  "ss  -40 1.14 nom"   "ff  -40 1.14 nom"
)

usage() {
  echo "usage: run.sh CORNER TEMP VDD [nom|low|high]   or   run.sh all|locked|grid" >&2
  echo "       NETLIST=FILE picks the amplifier (default prototype2.spice)" >&2
  echo "       VCM=V sets the input common mode, and must be given" >&2
  echo "       JOBS=N runs the points of grid N at once (default 1)" >&2
  exit 2
}

#------------------------------------------------------------------------------
# figures the amplifier cannot give
#------------------------------------------------------------------------------
# An extracted netlist keeps the labelled nodes but not the instance names,
# so a figure read from @m.xamp.xm8 and the like cannot be had there. Each
# let that reads an instance or node the amplifier lacks, or a vector already
# dropped, is commented out, and its RESULT line prints na. The names of
# those figures go to the file given as the third argument.
drop_unavailable() {
  local amplifier=$1 deck=$2 dropped=$3
  awk -v dropped="$dropped" '
    FNR == NR {
      if ($0 ~ /^[*.]/) next
      line = tolower($0)
      sub(/^\+/, "", line)
      count = split(line, words, /[ \t]+/)
      if ($0 !~ /^\+/ && words[1] != "") instance[words[1]] = 1
      for (i = 1; i <= count; i++) if (words[i] !~ /=/) node[words[i]] = 1
      next
    }
    $1 == "let" {
      text = tolower($0)
      sub(/^let +[a-z0-9_]+ *= */, "", text)
      missing = 0
      rest = text
      while (match(rest, /@(m|r)?\.?xamp\.[a-z0-9_]+/)) {
        name = substr(rest, RSTART, RLENGTH); sub(/.*xamp\./, "", name)
        if (!(name in instance)) missing = 1
        rest = substr(rest, RSTART + RLENGTH)
      }
      rest = text
      while (match(rest, /v\(xamp\.[a-z0-9_]+\)/)) {
        name = substr(rest, RSTART + 7, RLENGTH - 8)
        if (!(name in node)) missing = 1
        rest = substr(rest, RSTART + RLENGTH)
      }
      count = split(text, words, /[^a-z0-9_.]+/)
      for (i = 1; i <= count; i++) if (words[i] in gone) missing = 1
      if (missing) { gone[$2] = 1; print "*na " $0; next }
    }
    /^echo "RESULT [a-z0-9_]+ = \$&op1\.[a-z0-9_]+"$/ {
      vector = $5; sub(/^\$&op1\./, "", vector); sub(/"$/, "", vector)
      if (vector in gone) { print "echo \"RESULT " $3 " = na\""; print $3 > dropped; next }
    }
    { print }
  ' "$amplifier" "$deck"
}

#------------------------------------------------------------------------------
# model library of one point
#------------------------------------------------------------------------------
# The kit has no section with ss or ff transistors and shifted passives, so
# such a point copies the transistor section and swaps in the kit's own
# low or high R and C parameter files.
write_corner() {
  local corner=$1 temp=$2 vdd=$3 passives=$4 out=$5
  local kit_dir
  kit_dir=$(dirname "$kit_lib")

  if [[ $passives == nom ]]; then
    echo ".lib \"$kit_lib\" $corner" > "$out"
  else
    local rescap=res_${passives}__cap_${passives}
    awk -v sec="$corner" '$1==".lib" && $2==sec {on=1; next}
                          $1==".endl" && $2==sec {on=0}
                          on' "$kit_lib" |
      sed -e "s/parameters_res_nom/parameters_res_$passives/" \
          -e "s/parameters_cap_nom/parameters_cap_$passives/" \
          -e "s/res_typical__cap_typical/$rescap/" \
          -e "s|^\.include *|.include $kit_dir/|" > "$out"
    grep -q "parameters_cap_$passives" "$out" ||
      { echo "run.sh: no section $corner in $kit_lib" >&2; return 1; }
  fi

  printf '.temp %s\n.param vdd = %s\n' "$temp" "$vdd" >> "$out"
}

#------------------------------------------------------------------------------
# one point
#------------------------------------------------------------------------------
run_point() {
  local corner=$1 temp=$2 vdd=$3 passives=${4:-nom}
  [[ $corner =~ ^(tt|ss|ff|sf|fs)$ && $passives =~ ^(nom|low|high)$ ]] || usage
  command -v ngspice > /dev/null || { echo "run.sh: ngspice not found" >&2; return 1; }
  [[ -f $kit_lib ]] || { echo "run.sh: $kit_lib missing" >&2; return 1; }

  local name=${corner}_${passives}_${temp}C_${vdd}V
  local folder=$run_root/$name
  mkdir -p "$folder"
  [[ -f $netlist ]] || { echo "run.sh: $netlist missing" >&2; return 1; }
  [[ -n $vcm ]] || { echo "run.sh: VCM is not set (the input common mode, V)" >&2; return 1; }
  [[ $vcm =~ ^[0-9]*\.?[0-9]+$ ]] || { echo "run.sh: VCM '$vcm' is not a voltage" >&2; return 1; }
  sed "s/^\.param vcm *=.*/.param vcm   = $vcm/" "$here/loop_follower.sp" > "$folder/loop_follower.sp"
  grep -q "^\.param vcm   = $vcm\$" "$folder/loop_follower.sp" ||
    { echo "run.sh: cannot set VCM in loop_follower.sp" >&2; return 1; }
  cp "$netlist" "$folder/amplifier.spice"
  # M13 counts in Rz only where the amplifier has it
  if grep -qi '^xm13 ' "$folder/amplifier.spice"; then
    sed -i 's/^\*m13 //' "$folder/loop_follower.sp"
  fi
  # and the poly under M13 where the amplifier has the series form
  if grep -qi '^xrp ' "$folder/amplifier.spice"; then
    sed -i 's/^\*rp //' "$folder/loop_follower.sp"
  fi
  : > "$folder/unavailable.txt"
  drop_unavailable "$folder/amplifier.spice" "$folder/loop_follower.sp" "$folder/unavailable.txt" \
    > "$folder/loop_follower.tmp"
  mv "$folder/loop_follower.tmp" "$folder/loop_follower.sp"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
  write_corner "$corner" "$temp" "$vdd" "$passives" "$folder/corner.spice"

  (cd "$folder" && timeout 300 ngspice -b loop_follower.sp > ngspice.log 2>&1) ||
    { echo "run.sh: ngspice failed in $folder" >&2; return 1; }

  local unavailable row="$corner $passives $temp $vdd" figure value
  unavailable=" $(tr '\n' ' ' < "$folder/unavailable.txt")"
  [[ $unavailable == " " ]] ||
    echo "run.sh: not available from $netlist:$unavailable" >&2
  for figure in "${figures[@]}"; do
    value=$(awk -v f="$figure" '$1=="RESULT" && $2==f && $3=="=" {print $4}' "$folder/ngspice.log")
    if [[ $value == na && $unavailable == *" $figure "* ]]; then
      row+=" na"
      continue
    fi
    [[ $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] ||
      { echo "run.sh: $figure missing in $folder/ngspice.log" >&2; return 1; }
    row+=" $value"
  done
  echo "$row" | tee "$folder/result.txt"
}

#------------------------------------------------------------------------------
# main
#------------------------------------------------------------------------------
if [[ ${1:-} == grid ]]; then
  jobs=${JOBS:-1}
  [[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "run.sh: JOBS '$jobs' is not a count" >&2; exit 2; }
  [[ -n $vcm ]] || { echo "run.sh: VCM is not set (the input common mode, V)" >&2; exit 1; }
  mkdir -p "$run_root"
  commit=$(git -C "$here" rev-parse --short HEAD)
  git -C "$here" diff --quiet HEAD -- || commit+=" with uncommitted changes"
  {
    echo "# doc/crossings/run.sh grid on $netlist at VCM $vcm V, commit $commit, $(date +%F)," \
         "one line a point of grid_points.txt sorted"
    echo "corner passives temp vdd ${figures[*]}"
    # Each point is its own run of this script. A row is one short write, so
    # the rows of parallel runs do not interleave.
    grep -v '^#' "$here/grid_points.txt" | xargs -P "$jobs" -L 1 bash "$0" | LC_ALL=C sort
  } > "$run_root/results.txt"
  column -t "$run_root/results.txt"
elif [[ ${1:-} == all || ${1:-} == locked ]]; then
  [[ $1 == locked ]] && points=("${locked[@]}")
  mkdir -p "$run_root"
  echo "corner passives temp vdd ${figures[*]}" > "$run_root/results.txt"
  for point in "${points[@]}"; do
    # shellcheck disable=SC2086
    run_point $point >> "$run_root/results.txt"
  done
  column -t "$run_root/results.txt"
elif [[ $# -ge 3 ]]; then
  run_point "$@"
else
  usage
fi
