# ============================================================================
# table.tcl    file text and column padding for the tools
# ============================================================================

namespace eval table {}

# Cells left-aligned in their column widths, two spaces apart.
proc table::pad {cells widths} {
    set padded {}
    foreach text $cells width $widths {
        lappend padded [format %-${width}s $text]
    }
    return [string trimright [join $padded "  "]]
}

proc table::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc table::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
