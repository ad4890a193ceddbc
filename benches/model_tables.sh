# ------------------------------------------------------------------------------
# model_tables.sh   Table rows shared by the model and loop benches
# ------------------------------------------------------------------------------
# Sourced by model.sh and loop.sh. Each function prints rows without a header.

# kick_rows TEMP CODE LOG: kick.tbl rows from one run of model_kick.sp
kick_rows() {
    awk -v t="$1" -v c="$2" '
        $1 == "kick" && NF == 3 {
            error = $2; sub("m", "-", error); sub("p", "", error)
            print t, c, error, $3
        }' "$3"
}

# tdc_rows LOG TRIM: tdc.tbl rows from the sweep points of the TDC bench,
# the TRIM cycles at its end left out
tdc_rows() {
    awk -v trim="$2" '$1 == "point" && NF == 7 { n++; line[n] = $3 " " $4 " " $6 " " $7 }
         END { for (i = 1; i <= n - trim; i++) print line[i] }' "$1"
}
