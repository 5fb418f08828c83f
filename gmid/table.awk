# Joins the files that gmid/sweep.sp writes into one table, in the sweep's order:
# VDS, then VGS, then length. Run as
#   awk -v folder=DIR -v drains=N -v lengths=M -f gmid/table.awk DIR/header.csv
# Every value is written with six significant digits.

{ print }

END {
    if (drains < 1 || lengths < 1) {
        print "table.awk: drains and lengths must be given" > "/dev/stderr"
        exit 1
    }
    for (drain = 0; drain < drains; drain++) {
        rows = -1
        for (length_index = 0; length_index < lengths; length_index++) {
            file = folder "/drain" drain "_length" length_index ".data"
            count = 0
            while ((status = (getline line < file)) > 0) {
                fields = split(line, value, " ")
                if (fields != 17) {
                    printf "table.awk: %s: %d fields in line %d\n", file, fields, count + 1 > "/dev/stderr"
                    exit 1
                }
                count++
                for (column = 1; column <= 17; column++)
                    cell[length_index, count, column] = value[column]
            }
            close(file)
            if (status < 0 || count == 0) {
                printf "table.awk: %s is missing or empty\n", file > "/dev/stderr"
                exit 1
            }
            if (rows >= 0 && count != rows) {
                printf "table.awk: %s has %d rows where the others have %d\n", file, count, rows > "/dev/stderr"
                exit 1
            }
            rows = count
        }
        for (row = 1; row <= rows; row++) {
            for (length_index = 0; length_index < lengths; length_index++) {
                gate = cell[length_index, row, 1]
                if (gate < 0)
                    gate = -gate
                line = sprintf("%.6g,%.6g,%.6g", cell[length_index, row, 2], cell[length_index, row, 3], gate)
                for (column = 4; column <= 17; column++)
                    line = line sprintf(",%.6g", cell[length_index, row, column])
                print line
            }
        }
    }
}
