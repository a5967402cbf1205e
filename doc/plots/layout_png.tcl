# Layout pictures of the drawn cells
# Generates doc/plots/lna_core.png and doc/plots/tune_array.png (make plots).
# Magic takes its layer colours from a display's styles, so it must run with
# a display (xvfb-run -a magic -d XR); with -dnull it plots contacts only.

set cells {lna_core tune_array}
set longest 900

# write an RGB picture as PNG, rows unfiltered
proc png_chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

proc png_write {path columns rows pixels} {
    set raw ""
    set stride [expr {3*$columns}]
    for {set row 0} {$row < $rows} {incr row} {
        append raw \x00 [string range $pixels [expr {$row*$stride}] [expr {($row + 1)*$stride - 1}]]
    }
    set handle [open $path wb]
    puts -nonewline $handle "\x89PNG\r\n\x1a\n"
    puts -nonewline $handle [png_chunk IHDR [binary format IIccccc $columns $rows 8 2 0 0 0]]
    puts -nonewline $handle [png_chunk IDAT [zlib compress $raw 9]]
    puts -nonewline $handle [png_chunk IEND ""]
    close $handle
}

# read Magic's binary PPM
proc ppm_read {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    if {![regexp {^P6\s+(\d+)\s+(\d+)\s+255\s} $data header columns rows]} {
        error "not a binary PPM: $path"
    }
    set pixels [string range $data [string length $header] end]
    if {[string length $pixels] != 3*$columns*$rows} {
        error "short PPM data in $path"
    }
    return [list $columns $rows $pixels]
}

# plot each cell from its GDS
file mkdir build/plots
foreach cell $cells {
    set gds build/gds/$cell.gds
    if {![file exists $gds]} {
        puts stderr "layout_png: $gds is missing, run make layout first"
        quit -noprompt
    }
    puts "layout_png: $cell"
    gds read $gds
    load $cell
    select top cell
    expand
    lassign [box values] left bottom right top
    set width [expr {int($longest*($right - $left)/max($right - $left, $top - $bottom))}]
    plot pnm build/plots/$cell.pnm $width
    lassign [ppm_read build/plots/$cell.pnm] columns rows pixels
    png_write doc/plots/$cell.png $columns $rows $pixels
}
quit -noprompt
