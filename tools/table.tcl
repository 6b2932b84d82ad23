# ============================================================================
# table.tcl    column padding for the generated tables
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
