# ----------------------------------------------------------------------------------------------
# run_folder.sh        Logic scripts: project root and run folder
# ----------------------------------------------------------------------------------------------
# Sourced: sets root and out (SIGNOFF_DIR, or the script's first argument), then enters root.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-${1:?usage: $(basename "$0") OUTPUT_FOLDER (or SIGNOFF_DIR set)}}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"
