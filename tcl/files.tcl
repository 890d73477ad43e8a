# Reading and writing whole files

namespace eval files {}

proc files::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc files::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
