quit -noprompt
