# Sizing dict reader

proc refuse {text} {
    puts stderr $text
    exit 1
}

proc record {path args} {
    global calls arguments
    incr calls
    if {[lindex $args 0] ne "create"} {
        refuse "$path calls dict [lindex $args 0], not dict create"
    }
    set arguments [lrange $args 1 end]
    return $arguments
}

set path [lindex $argv 0]
set keys [lrange $argv 1 end]

# read the file
if {![file isfile $path]} {
    refuse "no sizing dict $path"
}
if {[catch {
    set channel [open $path r]
    set text [read $channel]
    close $channel
} message]} {
    refuse "cannot read $path: $message"
}

# split it into commands, dropping comments
set commands {}
set chunk ""
foreach line [split $text "\n"] {
    append chunk $line "\n"
    regexp {(\\*)$} $line - slashes
    if {[string length $slashes] % 2 || ![info complete $chunk]} {
        continue
    }
    set command [string trim $chunk]
    set chunk ""
    if {$command ne "" && [string index $command 0] ne "#"} {
        lappend commands $command
    }
}
if {[string trim $chunk] ne ""} {
    refuse "$path ends inside an unfinished command"
}
if {[llength $commands] != 1} {
    refuse "$path holds [llength $commands] commands, not one dict create"
}
set command [lindex $commands 0]
if {![regexp {^dict\s+create\s} $command]} {
    refuse "$path does not begin with dict create"
}

# Run it in a sandbox that offers dict alone and stops after one command, so
# that a substitution such as [exec ...] or a second dict call is refused.
set calls 0
set arguments {}
set sandbox [interp create -safe]
foreach name [$sandbox eval {info commands}] {
    $sandbox hide $name
}
$sandbox alias dict record $path
interp limit $sandbox commands -value [expr {[$sandbox invokehidden info cmdcount] + 1}]
if {[catch {$sandbox eval $command} message]} {
    refuse "$path is not one plain dict create: $message"
}
interp delete $sandbox
if {$calls != 1} {
    refuse "$path calls dict $calls times, not once"
}

# check the names
if {[llength $arguments] % 2} {
    refuse "$path gives a key without a value"
}
set seen {}
foreach {name value} $arguments {
    if {$name in $seen} {
        refuse "$path gives key $name twice"
    }
    lappend seen $name
}

# print the keys asked for
foreach key $keys {
    if {$key ni $seen} {
        refuse "$path has no key $key"
    }
    set value [dict get $arguments $key]
    if {![string is list $value] || [llength $value] == 0} {
        refuse "$path: key $key has no value of plain words: $value"
    }
    foreach word $value {
        if {![regexp {^[A-Za-z0-9_.+-]+$} $word]} {
            refuse "$path: key $key holds $word, not a plain word"
        }
    }
    puts "$key [join $value]"
}
