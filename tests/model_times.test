#-----------------------------------------------------------------------
# model_times.test : the generator of the model's default stage times
#-----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
eval configure $argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_times_gen.tcl]

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

set good "# a record\nt_rclk_rwl_ns = 1.1000\nt_rwl_so_ns = 1.2000\nt_so_rdata_ns = 0.3000\n\
t_wclk_wwl_ns = 1.4000\nt_write_settle_ns = 0.5000\nt_recovery_ns = 0.6000\nmodel_access_ns = 2.6\n"
regsub -all -line {^ } $good {} good

#-----------------------------------------------------------------------
# Record
#-----------------------------------------------------------------------

test record-1 {the six stage times of a record, other figures left} -body {
    model_times::read_record [makeFile $good record_1.txt]
} -result {t_rclk_rwl 1.1000 t_rwl_so 1.2000 t_so_rdata 0.3000 t_wclk_wwl 1.4000 t_write_settle 0.5000 t_recovery 0.6000}

test record-2 {a missing stage time fails} -body {
    regsub -line {^t_recovery_ns = .*$} $good {} text
    model_times::read_record [makeFile $text record_2.txt]
} -returnCodes error -match glob -result {*no t_recovery_ns}

test record-3 {an unparsed line fails} -body {
    model_times::read_record [makeFile "$good\nmodel: transient stopped\n" record_3.txt]
} -returnCodes error -match glob -result {*unparsed line 'model: transient stopped'}

test record-4 {a stage time that is not a positive number fails} -body {
    regsub -line {^t_rwl_so_ns = .*$} $good {t_rwl_so_ns = nan} text
    model_times::read_record [makeFile $text record_4.txt]
} -returnCodes error -match glob -result {*t_rwl_so_ns = 'nan' is not a positive time}

test record-5 {a figure given twice fails} -body {
    model_times::read_record [makeFile "$good\nt_so_rdata_ns = 0.4\n" record_5.txt]
} -returnCodes error -match glob -result {*t_so_rdata_ns given twice}

#-----------------------------------------------------------------------
# Block
#-----------------------------------------------------------------------

set model [read_text [file join $root model vescar_rf16x8.sv]]

test block-1 {the block carries each time, aligned} -body {
    set text [model_times::replace $model [model_times::block [model_times::read_record [makeFile $good block_1.txt]]]]
    regexp -all -inline -line {^    parameter real t_\w+ +=[^,]*,} $text
} -result [list \
    {    parameter real t_rclk_rwl     = 1.1000,} \
    {    parameter real t_rwl_so       = 1.2000,} \
    {    parameter real t_so_rdata     = 0.3000,} \
    {    parameter real t_wclk_wwl     = 1.4000,} \
    {    parameter real t_write_settle = 0.5000,} \
    {    parameter real t_recovery     = 0.6000,}]

test block-2 {a model with no block fails} -body {
    model_times::replace "module m;\nendmodule\n" "block"
} -returnCodes error -match glob -result {*no single block of stage times*}

test block-3 {the committed defaults are the committed record's} -body {
    set times [model_times::read_record [file join $root runs model_ss_hot.txt]]
    expr {[model_times::replace $model [model_times::block $times]] eq $model}
} -result 1

cleanupTests
