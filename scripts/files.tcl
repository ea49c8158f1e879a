# Whole-file read and write for the project's scripts.

namespace eval files {
    namespace export slurp spit
}

proc files::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc files::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
