#-------------------------------------------------------------------------------
# rows.tcl  Rows of a sign-off configuration
#-------------------------------------------------------------------------------

namespace eval rows {}

# Every [[spec]] row as a dict of its keys, following includes. Only flat
# key = value lines are read, which is all these files hold.
proc rows::from_config {path} {
    set found {}
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set section ""
    set row {}
    foreach line [concat [split $text \n] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$section eq {[[spec]]} && [dict exists $row name] && [dict exists $row figure]} {
                lappend found $row
            }
            set section $line
            set row {}
        } elseif {[regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            if {$section eq ""} {
                if {$key eq "include"} {
                    lappend found {*}[from_config $value]
                }
            } elseif {$section eq {[[spec]]}} {
                dict set row $key $value
            }
        }
    }
    return $found
}
