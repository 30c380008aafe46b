# ============================================================================
# spice_pipe.tcl    one interactive ngspice session over a pipe
# ============================================================================
package provide spice_pipe 1.0

namespace eval spice_pipe {}

proc spice_pipe::open_session {deck log} {
    set channel [open "|stdbuf -oL -eL ngspice -p [list $deck] 2>@1" r+]
    fconfigure $channel -buffering line
    set logfile [open $log w]
    return [list $channel $logfile]
}

# Runs one command and returns its output lines. ngspice echoes each command
# after its prompt, so only a line that is exactly the marker ends the reply.
# Gmin and source stepping warnings are not errors: ngspice goes on to the
# next method, and a failure of the last one is.
proc spice_pipe::command {session text} {
    lassign $session channel logfile
    puts $channel $text
    puts $channel "echo SESSION_MARK"
    set reply {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "spice_pipe: ngspice ended during '$text'"
        }
        puts $logfile $line
        if {[string trim $line] eq "SESSION_MARK"} {
            break
        }
        if {[regexp -nocase {^\s*error|simulation interrupted|no such vector|^\s*meas.*failed|timestep too small|op failed} $line]} {
            error "spice_pipe: '$text' gave '$line'"
        }
        lappend reply $line
    }
    return $reply
}

# The number printed as "name = value" by a reply.
proc spice_pipe::value {reply name} {
    foreach line $reply {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> number]} {
            if {![string is double -strict $number]} {
                error "spice_pipe: $name is '$number'"
            }
            return $number
        }
    }
    error "spice_pipe: no value of $name"
}

proc spice_pipe::close_session {session} {
    lassign $session channel logfile
    catch {puts $channel quit}
    catch {close $channel}
    close $logfile
}
