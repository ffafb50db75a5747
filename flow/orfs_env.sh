# flow/orfs_env.sh OUT_DIR, sourced by flow/run.sh and flow/pdn_check.sh: the kit's flow on
# flow/config.mk with its work folder in OUT_DIR/work; sets here, out, orfs (the flow's make
# command) and var NAME (one of the flow's variables)
: "${FLOW_HOME:?FLOW_HOME is not set}"
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

export TMPDIR=/tmp                # yosys-abc hangs under a long TMPDIR
export WORK_HOME=$out/work
mkdir -p "$WORK_HOME"
orfs=(make -C "$WORK_HOME" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk"
      WORK_HOME="$WORK_HOME")
var() { "${orfs[@]}" --no-print-directory "print-$1" | sed -n "s/^$1: //p"; }
