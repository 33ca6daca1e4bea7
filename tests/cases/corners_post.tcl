# ----------------------------------------------------------------------
# corners_post.tcl  Post step that reads the log in SIGNOFF_DIR
# ----------------------------------------------------------------------

# Prints the count of lines of run.log, and fails unless it runs in the
# run folder that SIGNOFF_DIR names.
if {![info exists env(SIGNOFF_DIR)] || [file normalize $env(SIGNOFF_DIR)] ne [pwd]} {
    puts stderr "corners_post: not run in SIGNOFF_DIR"
    exit 1
}
set channel [open [file join $env(SIGNOFF_DIR) run.log] r]
set lines [llength [split [read $channel] \n]]
close $channel
puts "log_lines = $lines"
