# the whole transistor loop at tt, printing its figures
if {[catch {exec signoff sim signoff/shelq.toml loop --corner tt >@stdout 2>@stderr}]} {
    exit 1
}
